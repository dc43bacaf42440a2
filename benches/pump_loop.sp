* Replica loop gain of both pumps, paths idle
.include header.spice
.include cells.spice

* supplies, trim code 9
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vidle_high high 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

* pumps opened at the replica op-amp's input (cp_open, which the bench writes from cp), on held outputs
Xbias0p3 en ibp0p3 ibi0p3 vbn0p3 vdd 0 bias
Vhold0p3 hold0p3 0 dc 0.3
Xopen_p0p3 0 high 0 high hold0p3 0 0 t0 t1 t2 t3 ibp0p3 vdd 0 inject_p0p3 cp_open
Vinject_p0p3 inject_p0p3 0 dc 0 ac 1
Xopen_i0p3 0 high 0 high hold0p3 0 0 t0 t1 t2 t3 ibi0p3 vdd 0 inject_i0p3 cp_open
Vinject_i0p3 inject_i0p3 0 dc 0 ac 1

Xbias0p9 en ibp0p9 ibi0p9 vbn0p9 vdd 0 bias
Vhold0p9 hold0p9 0 dc 0.9
Xopen_p0p9 0 high 0 high hold0p9 0 0 t0 t1 t2 t3 ibp0p9 vdd 0 inject_p0p9 cp_open
Vinject_p0p9 inject_p0p9 0 dc 0 ac 1
Xopen_i0p9 0 high 0 high hold0p9 0 0 t0 t1 t2 t3 ibi0p9 vdd 0 inject_i0p9 cp_open
Vinject_i0p9 inject_i0p9 0 dc 0 ac 1

Xbias1p5 en ibp1p5 ibi1p5 vbn1p5 vdd 0 bias
Vhold1p5 hold1p5 0 dc 1.5
Xopen_p1p5 0 high 0 high hold1p5 0 0 t0 t1 t2 t3 ibp1p5 vdd 0 inject_p1p5 cp_open
Vinject_p1p5 inject_p1p5 0 dc 0 ac 1
Xopen_i1p5 0 high 0 high hold1p5 0 0 t0 t1 t2 t3 ibi1p5 vdd 0 inject_i1p5 cp_open
Vinject_i1p5 inject_i1p5 0 dc 0 ac 1

.control
ac dec 40 1e3 1e10

* take the loop gain from the break
let gain_p0p3 = -v(xopen_p0p3.vrep) / v(xopen_p0p3.vrep_in)
let db_p0p3 = db(gain_p0p3)
let phase_p0p3 = 180 / pi * cph(gain_p0p3)
let gain_i0p3 = -v(xopen_i0p3.vrep) / v(xopen_i0p3.vrep_in)
let db_i0p3 = db(gain_i0p3)
let phase_i0p3 = 180 / pi * cph(gain_i0p3)
let gain_p0p9 = -v(xopen_p0p9.vrep) / v(xopen_p0p9.vrep_in)
let db_p0p9 = db(gain_p0p9)
let phase_p0p9 = 180 / pi * cph(gain_p0p9)
let gain_i0p9 = -v(xopen_i0p9.vrep) / v(xopen_i0p9.vrep_in)
let db_i0p9 = db(gain_i0p9)
let phase_i0p9 = 180 / pi * cph(gain_i0p9)
let gain_p1p5 = -v(xopen_p1p5.vrep) / v(xopen_p1p5.vrep_in)
let db_p1p5 = db(gain_p1p5)
let phase_p1p5 = 180 / pi * cph(gain_p1p5)
let gain_i1p5 = -v(xopen_i1p5.vrep) / v(xopen_i1p5.vrep_in)
let db_i1p5 = db(gain_i1p5)
let phase_i1p5 = 180 / pi * cph(gain_i1p5)
wrdata loop.txt db_p0p3 phase_p0p3 db_i0p3 phase_i0p3 db_p0p9 phase_p0p9 db_i0p9 phase_i0p9 db_p1p5 phase_p1p5 db_i1p5 phase_i1p5
.endc
.end
