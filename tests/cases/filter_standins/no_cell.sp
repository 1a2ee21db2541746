* no_cell.sp : a stand-in file that defines no cell
