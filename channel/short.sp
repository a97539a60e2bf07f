* Short channel, board trace, 4 dB at 5 GHz
* Section element values come from channel/ladder.py.
* The ladder carries 40 ps of the delay and the lossless T line 0.96 ns.
* The T line needs rel=10, because LTRA stalls and TXL or CPL give no valid AC.

.subckt channel_short inp inn outp outn
xpositive inp outp channel_short_line
xnegative inn outn channel_short_line
.ends

* one 50 ohm line, board coupling at the receiver end
.subckt channel_short_line in out
tdelay in 0 n0 0 z0=50 td=0.96n rel=10
xshunt0 n0 channel_short_shunt share=0.5
xseries1 n0 n1 channel_short_series
xshunt1 n1 channel_short_shunt
xseries2 n1 n2 channel_short_series
xshunt2 n2 channel_short_shunt
xseries3 n2 n3 channel_short_series
xshunt3 n3 channel_short_shunt
xseries4 n3 n4 channel_short_series
xshunt4 n4 channel_short_shunt
xseries5 n4 n5 channel_short_series
xshunt5 n5 channel_short_shunt
xseries6 n5 n6 channel_short_series
xshunt6 n6 channel_short_shunt
xseries7 n6 n7 channel_short_series
xshunt7 n7 channel_short_shunt
xseries8 n7 n8 channel_short_series
xshunt8 n8 channel_short_shunt share=0.5
ccoupling n8 out 100n
.ends

* series arm, half the loss
.subckt channel_short_series a b
l0 a 1 2.5e-10
r1 1 2 0.0123063
l1 1 2 6.52871e-09
r2 2 3 0.00646382
l2 2 3 1.07922e-09
r3 3 4 0.0163779
l3 3 4 8.60589e-10
r4 4 5 0.0279162
l4 4 5 4.61653e-10
r5 5 6 0.056041
l5 5 6 2.91666e-10
r6 6 7 0.106148
l6 6 7 1.73865e-10
r7 7 8 0.231782
l7 7 8 1.19481e-10
r8 8 9 0.507647
l8 8 9 8.23573e-11
r9 9 10 1.28867
l9 9 10 6.57964e-11
r10 10 11 3.34265
l10 10 11 5.37119e-11
r11 11 b 12.5556
l11 11 b 6.34945e-11
.ends

* shunt arm, other half of the loss
.subckt channel_short_shunt a params: share=1
c0 a 0 {1e-13*share}
r1 a 1 {203147/share}
c1 1 0 {2.61148e-12*share}
r2 a 2 {386768/share}
c2 2 0 {4.31686e-13*share}
r3 a 3 {152645/share}
c3 3 0 {3.44236e-13*share}
r4 a 4 {89553.6/share}
c4 4 0 {1.84661e-13*share}
r5 a 5 {44610.2/share}
c5 5 0 {1.16666e-13*share}
r6 a 6 {23552/share}
c6 6 0 {6.9546e-14*share}
r7 a 7 {10786/share}
c7 7 0 {4.77925e-14*share}
r8 a 8 {4924.68/share}
c8 8 0 {3.29429e-14*share}
r9 a 9 {1939.98/share}
c9 9 0 {2.63185e-14*share}
r10 a 10 {747.911/share}
c10 10 0 {2.14847e-14*share}
r11 a 11 {199.115/share}
c11 11 0 {2.53978e-14*share}
.ends
