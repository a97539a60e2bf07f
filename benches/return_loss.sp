Input return loss
vcc vcc 0 {vdd}
vdd_lv vdd_lv 0 {vdd_lv}

* port, 50 ohm per side behind the board coupling
vsourcep sourcep 0 dc 0 ac 0.5
vsourcen sourcen 0 dc 0 ac -0.5
rsourcep sourcep portp 50
rsourcen sourcen portn 50
ccouplingp portp pad_p 100n
ccouplingn portn pad_n 100n

* pads, termination, first stage and its next-stage load
xpadp pad_p inp vcc 0 rx_pad
xpadn pad_n inn vcc 0 rx_pad
vcm vcm 0 {vdd-0.2}
xterm inp inn vcm vcc 0 rx_term

* Alpha sits at mid code, where the DAC holds both controls near vcc-0.15 V.
vcontrol ctl 0 {vdd-0.15}
istage1c vcc ib1c 100u
istage1b vcc ib1b 100u
xstage1 inp inn s1p s1n ctl ctl vdd_lv ib1c ib1b vcc vdd_lv 0 eq_stage1
istage2c vcc ib2c 100u
istage2b vcc ib2b 100u
xstage2 s1p s1n s2p s2n ctl ctl vdd_lv ib2c ib2b vcc vdd_lv 0 eq_stage

.include spice/eq_stage.sp

* lone pad at the input common mode
vlone lone 0 dc {vdd-0.2} ac 1
xlone lone lonecore vcc 0 rx_pad

* Shunt every node with 1 Tohm: the two-stage chain's operating point fails at ss_hot with no shunt, and
* at ff and 125 C with 1 Gohm.
.option rshunt=1e12

.control
ac dec 50 10meg 5g
let s11 = 2*(v(portp)-v(portn)) - 1
let return_db = -db(s11)
let worst_db = vecmin(return_db)
let admittance = (1 - s11)/(1 + s11)/100
let pin_fF = 2*imag(admittance)/(2*pi*frequency)*1e15
let pad_fF = -imag(i(vlone))/(2*pi*frequency)*1e15
let added_fF = pin_fF - pad_fF
let differential_ohm = real(1/admittance)
meas ac at_5g_db find return_db at=5g
meas ac pin_5g_ff find pin_fF at=5g
meas ac added_5g_ff find added_fF at=5g
meas ac differential_10m_ohm find differential_ohm at=10meg
print worst_db
.endc
.end
