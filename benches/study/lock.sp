* lock: QVCO phase lock from a set start phase of Q against I, kicks into both tanks 1 ns after EN
.include corner.spice
.include inductor2.spice
.include qvco.spice
.include coupling.spice

.param vtune=0.6
.param stop=150n
.param cload=50f
.csparam stop={stop}

Xdut VDD 0 EN IBIAS VTUNE IP IN QP QN qvco
Vdd VDD 0 {vdd}
Ven EN 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Vtune VTUNE 0 {vtune}
Ibias 0 IBIAS 50u
Cip IP 0 {cload}
Cin IN 0 {cload}
Cqp QP 0 {cload}
Cqn QN 0 {cload}

* Q starts qlead deg ahead of I: an inverted kick (180 - qlead) / 360 of a period after the I kick;
* the period comes from a fit of the frequency over VTUNE at tt
.param qlead=80
.param fseed={6.172e9 - 0.135e9 * vtune - 0.503e9 * vtune * vtune}
.param qdelay={(180 - qlead) / 360 / fseed}
Ikick IN IP pulse(0 1u 2n 10p 10p 90p 1)
Ikickq QP QN pulse(0 1u {2n + qdelay} 10p 10p 90p 1)

.option klu method=gear reltol=3e-3

.control
tran 10p $&stop
let ip = v(IP)
let in = v(IN)
let qp = v(QP)
let qn = v(QN)
set wr_singlescale
set numdgt=15
set wr_vecnames
wrdata lock_waves.txt ip in qp qn
.endc
.end
