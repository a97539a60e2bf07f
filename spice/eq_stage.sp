* Equaliser stages
.subckt eq_stage inp inn outp outn ctlp ctln en ibias_c ibias_b vcc vdd_lv vee
xctle inp inn bstp bstn en ibias_c vcc vdd_lv vee ctle
xblend inp inn bstp bstn ctlp ctln outp outn ibias_b vcc vee blend
.ends eq_stage

.subckt eq_stage1 inp inn outp outn ctlp ctln en ibias_c ibias_b vcc vdd_lv vee
xctle inp inn bstp bstn en ibias_c vcc vdd_lv vee ctle1
xblend inp inn bstp bstn ctlp ctln outp outn ibias_b vcc vee blend1
.ends eq_stage1
