# =============================================================================
# limits_missing_cell.toml : datasheet cases, a cell absent at slow
# =============================================================================
[library]
cells = [
  "zr_case_first_1",
  "zr_case_undrawn_1",
  "zr_case_second_1",
  "zr_case_pair_1",
  "zr_case_single_1",
  "zr_case_fill_1",
]

# ---- corners ------------------------------------------------------------------
[[corner]]
name = "typ"
lib  = ["tests/cases/datasheet/zr_case_typ.lib"]

[[corner]]
name = "slow"
lib  = ["tests/cases/datasheet/zr_case_slow_missing_cell.lib"]
