* Small RC stand-in for the pump bench, written out with wrdata

* supplies and enable
Vvin vin 0 PULSE(0 5 500n 5n 5n 10u 20u)
Vvdd vdd 0 1.2
Rvdd vdd 0 10k
Ven en_drive 0 PULSE(0 1.2 500n 2n 2n 10u 20u)
Ren en_drive en 50
Cen en 0 20f

* VGH rail with a pulsed load every 200 ns
Rgh vin vgh 3k
Cgh vgh 0 30p
Vsense_gh vgh load_gh 0
Rload_gh load_gh 0 500k
Iload_gh load_gh 0 PULSE(0 100u 500n 1n 1n 20n 200n)
Vsense_core_gh vgh core_gh 0
Rcore_gh core_gh 0 2meg

* VGL rail driven from a negative source
Vneg neg 0 PULSE(0 -3 500n 5n 5n 10u 20u)
Rgl neg vgl 4k
Cgl vgl 0 30p
Rload_gl 0 load_gl 1meg
Vsense_gl load_gl vgl 0
Rcore_gl 0 core_gl 2meg
Vsense_core_gl core_gl vgl 0

.control
set num_threads=1
tran 25n 3u 0 25n

let i_vin = -i(Vvin)
let i_vdd = -i(Vvdd)
let i_gh = i(Vsense_gh)
let i_gl = i(Vsense_gl)
let i_core_gh = i(Vsense_core_gh)
let i_core_gl = i(Vsense_core_gl)
let vgh = v(vgh)
let vgl = v(vgl)
let en = v(en)
let vin = v(vin)
let vdd = v(vdd)
let stress_run = 0 * time
let s1_d = v(vin)
let s1_g = v(en) * 1
let s1_s = v(vgh)
let s1_w = v(vgl)
let s2_d = v(vin)
let s2_g = v(en) * 2
let s2_s = v(vgh)
let s2_w = v(vgl)
let s3_d = v(vin)
let s3_g = v(en) * 3
let s3_s = v(vgh)
let s3_w = v(vgl)
let s4_d = v(vin)
let s4_g = v(en) * 4
let s4_s = v(vgh)
let s4_w = v(vgl)
let s5_d = v(vin)
let s5_g = v(en) * 5
let s5_s = v(vgh)
let s5_w = v(vgl)
let s6_d = v(vin)
let s6_g = v(en) * 6
let s6_s = v(vgh)
let s6_w = v(vgl)
let s7_d = v(vin)
let s7_g = v(en) * 7
let s7_s = v(vgh)
let s7_w = v(vgl)
let s8_d = v(vin)
let s8_g = v(en) * 8
let s8_s = v(vgh)
let s8_w = v(vgl)
let s9_d = v(vin)
let s9_g = v(en) * 9
let s9_s = v(vgh)
let s9_w = v(vgl)

set wr_vecnames
set wr_singlescale
set numdgt=10
wrdata wrdata_rc.dat vgh vgl en vin vdd i_vin i_vdd i_gh i_gl i_core_gh i_core_gl stress_run
+ s1_d s1_g s1_s s1_w s2_d s2_g s2_s s2_w s3_d s3_g s3_s s3_w s4_d s4_g s4_s s4_w s5_d s5_g s5_s s5_w s6_d s6_g s6_s s6_w s7_d s7_g s7_s s7_w s8_d s8_g s8_s s8_w s9_d s9_g s9_s s9_w
.endc

.end
