* coupling: QVCO in steady oscillation at one VTUNE, with the sources of M1 to M4 and the coupling wells written out
.include corner.spice
.include inductor2.spice
.include qvco.spice
.include coupling.spice

* vtune comes with the corner in corner.spice
.param cload=50f

Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Vtune VTUNE 0 {vtune}
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}

* 0.1 fC differential kick, current into IP and out of IN
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)

.option klu method=gear

.control
tran 10p 60n
let ip = v(IP)
let in = v(IN)
let qp = v(QP)
let qn = v(QN)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let well_a = v(xdut.a)
let well_b = v(xdut.b)
let well_c = v(xdut.c)
let well_d = v(xdut.d)
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata coupling.txt ip in qp qn x1p x1n x2p x2n well_a well_b well_c well_d
.endc
.end
