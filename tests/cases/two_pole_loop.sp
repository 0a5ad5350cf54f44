* two-pole loop, double injection at a break with Cgate/Cout = 0.4

* Each side: y -> gm1 into R1||C1 (non-dominant pole) -> gm2 into Ro||Co
* (dominant pole) -> x, with the gate capacitance ci at y. The test reads
* these parameters for the analytic loop gain.
.param gm1_p=1e-3 r1_p=1e3 c1_p=6e-12 gm2_p=0.2e-3 ro_p=1e6 co_p=1e-12 ci_p=0.4e-12
.param gm1_n=1e-3 r1_n=1e3 c1_n=4e-12 gm2_n=0.25e-3 ro_n=1e6 co_n=1.2e-12 ci_n=0.48e-12

* TONES
* 1 mV and 1 uA per tone, each a whole number of cycles in 1 us
.param twopi=6.283185307179586
.func tones(t) {sin(twopi*1e6*t) + sin(twopi*2e6*t) + sin(twopi*5e6*t)
+ + sin(twopi*10e6*t) + sin(twopi*14e6*t) + sin(twopi*17e6*t) + sin(twopi*19e6*t)
+ + sin(twopi*21e6*t) + sin(twopi*23e6*t) + sin(twopi*26e6*t) + sin(twopi*32e6*t)
+ + sin(twopi*45e6*t) + sin(twopi*70e6*t)}

.subckt stages y x gm1=1e-3 r1=1e3 c1=1e-12 gm2=1e-3 ro=1e6 co=1e-12
G1 a 0 y 0 {gm1}
R1 a 0 {r1}
C1 a 0 {c1}
G2 0 x a 0 {gm2}
Ro x 0 {ro}
Co x 0 {co}
.ends

* VOLTAGE INJECTION
Xvp yv_p xv_p stages gm1={gm1_p} r1={r1_p} c1={c1_p} gm2={gm2_p} ro={ro_p} co={co_p}
Vxyv_p xv_p mv_p 0
Binjv_p yv_p mv_p V=1e-3*tones(time)
Vygv_p yv_p gv_p 0
Civ_p gv_p 0 {ci_p}

Xvn yv_n xv_n stages gm1={gm1_n} r1={r1_n} c1={c1_n} gm2={gm2_n} ro={ro_n} co={co_n}
Vxyv_n xv_n mv_n 0
Binjv_n yv_n mv_n V=1e-3*tones(time)
Vygv_n yv_n gv_n 0
Civ_n gv_n 0 {ci_n}

* CURRENT INJECTION
Xip yi_p xi_p stages gm1={gm1_p} r1={r1_p} c1={c1_p} gm2={gm2_p} ro={ro_p} co={co_p}
Vxyi_p xi_p yi_p 0
Binji_p 0 yi_p I=1e-6*tones(time)
Vygi_p yi_p gi_p 0
Cii_p gi_p 0 {ci_p}

Xin yi_n xi_n stages gm1={gm1_n} r1={r1_n} c1={c1_n} gm2={gm2_n} ro={ro_n} co={co_n}
Vxyi_n xi_n yi_n 0
Binji_n 0 yi_n I=1e-6*tones(time)
Vygi_n yi_n gi_n 0
Cii_n gi_n 0 {ci_n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2.5u 0 0.1n

let vx_p = v(xv_p)
let vy_p = v(yv_p)
let ixy_p = i(vxyv_p)
let iyg_p = i(vygv_p)
let vx_n = v(xv_n)
let vy_n = v(yv_n)
let ixy_n = i(vxyv_n)
let iyg_n = i(vygv_n)
wrdata loop_v.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n

let vx_p = v(xi_p)
let vy_p = v(yi_p)
let ixy_p = i(vxyi_p)
let iyg_p = i(vygi_p)
let vx_n = v(xi_n)
let vy_n = v(yi_n)
let ixy_n = i(vxyi_n)
let iyg_n = i(vygi_n)
wrdata loop_i.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n
.endc
.end
