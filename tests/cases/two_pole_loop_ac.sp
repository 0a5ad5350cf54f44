* two-pole loop, double injection at a break in two AC runs

* The stages and parameters of two_pole_loop.sp. The series voltage source
* and the shunt current source each carry 1 in AC on their own copy.
.param gm1_p=1e-3 r1_p=1e3 c1_p=6e-12 gm2_p=0.2e-3 ro_p=1e6 co_p=1e-12 ci_p=0.4e-12
.param gm1_n=1e-3 r1_n=1e3 c1_n=4e-12 gm2_n=0.25e-3 ro_n=1e6 co_n=1.2e-12 ci_n=0.48e-12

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
Vinjv_p yv_p xv_p dc 0 ac 1
Vygv_p yv_p gv_p 0
Civ_p gv_p 0 {ci_p}

Xvn yv_n xv_n stages gm1={gm1_n} r1={r1_n} c1={c1_n} gm2={gm2_n} ro={ro_n} co={co_n}
Vinjv_n yv_n xv_n dc 0 ac 1
Vygv_n yv_n gv_n 0
Civ_n gv_n 0 {ci_n}

* CURRENT INJECTION
Xip yi_p xi_p stages gm1={gm1_p} r1={r1_p} c1={c1_p} gm2={gm2_p} ro={ro_p} co={co_p}
Vinji_p yi_p xi_p 0
Iinji_p 0 yi_p dc 0 ac 1
Vygi_p yi_p gi_p 0
Cii_p gi_p 0 {ci_p}

Xin yi_n xi_n stages gm1={gm1_n} r1={r1_n} c1={c1_n} gm2={gm2_n} ro={ro_n} co={co_n}
Vinji_n yi_n xi_n 0
Iinji_n 0 yi_n dc 0 ac 1
Vygi_n yi_n gi_n 0
Cii_n gi_n 0 {ci_n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 70 1e6 70e6

let vx_p = v(xv_p)
let vy_p = v(yv_p)
let ixy_p = -i(vinjv_p)
let iyg_p = i(vygv_p)
let vx_n = v(xv_n)
let vy_n = v(yv_n)
let ixy_n = -i(vinjv_n)
let iyg_n = i(vygv_n)
wrdata loop_ac_v.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n

let vx_p = v(xi_p)
let vy_p = v(yi_p)
let ixy_p = -i(vinji_p)
let iyg_p = i(vygi_p)
let vx_n = v(xi_n)
let vy_n = v(yi_n)
let ixy_n = -i(vinji_n)
let iyg_n = i(vygi_n)
wrdata loop_ac_i.txt vx_p vy_p ixy_p iyg_p vx_n vy_n ixy_n iyg_n
.endc
.end
