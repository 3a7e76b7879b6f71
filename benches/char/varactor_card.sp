* varactor array of one output on the kit's default and RF cards at 5 GHz
.lib cornerMOSlv.lib mos_tt
.include dut.spice

* outputs at the tail's DC level, coupling wells held at VDD by their bias resistors
.param vtune=0 vout=0.2 vwell=1.2
Vtune VTUNE 0 {vtune}
Vgate IP 0 dc {vout} ac 1
Vgate_other IN 0 {vout}
Vwell C 0 {vwell}
Vwell_other D 0 {vwell}
Xdut VTUNE IP IN C D 0 varactor_pair

.control
foreach point 0 0.6 1.2
  alterparam vtune=$point
  reset
  ac lin 1 5e9 5e9
  echo vtune = $point
  let frequency_hz = real(frequency)
  let b_gate = imag(-i(Vgate))
  let g_gate = real(-i(Vgate))
  let b_well = imag(i(Vwell))
  let g_well = real(i(Vwell))
  print frequency_hz b_gate g_gate b_well g_well
end
.endc
.end
