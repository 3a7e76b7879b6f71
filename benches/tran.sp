* tran: QVCO from the EN edge to steady oscillation, the I tank kicked 1 ns after EN and the Q tank seeded 80 deg ahead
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

* no control section: routedtank.tran runs the transient and chooses where it stops
.end
