* zurad strike test waveforms: D2RA and kit AND2 at a=1 c=1, typ
* Recorded by record.sh into the classifier's test inputs. Each copy takes
* one strike of the thesis current (tau1 200 ps, tau2 50 ps) at 0.2 ns.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../../../build/extracted/zr_d2ra_andnand2_1.spice
.include ../../../build/extracted/sg13g2_and2_1.spice

vsupply vdd 0 1.2
va a 0 1.2
vb b 0 0
vc c 0 1.2
vd d 0 0

* ---- masked: 10 fC leaves Z
xmasked a b c d masked_y masked_z vdd 0 zr_d2ra_andnand2_1
cmasked_y masked_y 0 23.4f
cmasked_z masked_z 0 23.4f
imasked masked_z 0 exp(0 66.6666667u 0.2n 50p 0.2n 200p)

* ---- detected: 200 fC leaves Z, so the pair is equal for a while
xdetected a b c d detected_y detected_z vdd 0 zr_d2ra_andnand2_1
cdetected_y detected_y 0 23.4f
cdetected_z detected_z 0 23.4f
idetected detected_z 0 exp(0 1.33333333m 0.2n 50p 0.2n 200p)

* ---- undetected: 200 fC leaves Z and 200 fC enters Y at once
xundetected a b c d undetected_y undetected_z vdd 0 zr_d2ra_andnand2_1
cundetected_y undetected_y 0 23.4f
cundetected_z undetected_z 0 23.4f
iundetected_z undetected_z 0 exp(0 1.33333333m 0.2n 50p 0.2n 200p)
iundetected_y 0 undetected_y exp(0 1.33333333m 0.2n 50p 0.2n 200p)

* ---- single rail: 200 fC leaves X of the kit AND2, Y held by an ideal source
xsingle single_z a c vdd 0 sg13g2_and2_1
csingle_z single_z 0 23.4f
vsingle_y single_y 0 0
isingle single_z 0 exp(0 1.33333333m 0.2n 50p 0.2n 200p)

.save v(masked_y) v(masked_z) v(detected_y) v(detected_z) v(undetected_y) v(undetected_z)
+ v(single_y) v(single_z)
.tran 10p 3.2n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata recorded.txt all
.endc
.end
