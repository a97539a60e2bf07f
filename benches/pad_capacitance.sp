Pad capacitance
vcc vcc 0 {vdd}

* pin and each ESD diode alone at the input common mode
vpin pin 0 dc {vdd-0.2} ac 1
xpad pin core vcc 0 rx_pad
vup up 0 dc {vdd-0.2} ac 1
xup vcc up 0 diodevdd_2kv
vdown down 0 dc {vdd-0.2} ac 1
xdown vcc down 0 diodevss_2kv

.control
ac lin 1 1g 1g
let pin_ff = -imag(i(vpin))/(2*pi*1e9)*1e15
let up_ff = -imag(i(vup))/(2*pi*1e9)*1e15
let down_ff = -imag(i(vdown))/(2*pi*1e9)*1e15
print pin_ff up_ff down_ff
.endc
.end
