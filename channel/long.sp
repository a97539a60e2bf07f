* Long channel, trace and twinax, 16 dB at 5 GHz
* Section element values come from channel/ladder.py.
* The ladder carries 100 ps of the delay and the lossless T line 2.9 ns.
* The T line needs rel=10, because LTRA stalls and TXL or CPL give no valid AC.

.subckt channel_long inp inn outp outn
xpositive inp outp channel_long_line
xnegative inn outn channel_long_line
.ends

* one 50 ohm line, board coupling at the receiver end
.subckt channel_long_line in out
tdelay in 0 n0 0 z0=50 td=2.9n rel=10
xshunt0 n0 channel_long_shunt share=0.5
xseries1 n0 n1 channel_long_series
xshunt1 n1 channel_long_shunt
xseries2 n1 n2 channel_long_series
xshunt2 n2 channel_long_shunt
xseries3 n2 n3 channel_long_series
xshunt3 n3 channel_long_shunt
xseries4 n3 n4 channel_long_series
xshunt4 n4 channel_long_shunt
xseries5 n4 n5 channel_long_series
xshunt5 n5 channel_long_shunt
xseries6 n5 n6 channel_long_series
xshunt6 n6 channel_long_shunt
xseries7 n6 n7 channel_long_series
xshunt7 n7 channel_long_shunt
xseries8 n7 n8 channel_long_series
xshunt8 n8 channel_long_shunt
xseries9 n8 n9 channel_long_series
xshunt9 n9 channel_long_shunt
xseries10 n9 n10 channel_long_series
xshunt10 n10 channel_long_shunt
xseries11 n10 n11 channel_long_series
xshunt11 n11 channel_long_shunt
xseries12 n11 n12 channel_long_series
xshunt12 n12 channel_long_shunt
xseries13 n12 n13 channel_long_series
xshunt13 n13 channel_long_shunt
xseries14 n13 n14 channel_long_series
xshunt14 n14 channel_long_shunt
xseries15 n14 n15 channel_long_series
xshunt15 n15 channel_long_shunt
xseries16 n15 n16 channel_long_series
xshunt16 n16 channel_long_shunt
xseries17 n16 n17 channel_long_series
xshunt17 n17 channel_long_shunt
xseries18 n17 n18 channel_long_series
xshunt18 n18 channel_long_shunt
xseries19 n18 n19 channel_long_series
xshunt19 n19 channel_long_shunt
xseries20 n19 n20 channel_long_series
xshunt20 n20 channel_long_shunt share=0.5
ccoupling n20 out 100n
.ends

* series arm, half the loss
.subckt channel_long_series a b
l0 a 1 2.5e-10
r1 1 2 0.0298725
l1 1 2 1.58478e-08
r2 2 3 0.0170727
l2 2 3 2.8505e-09
r3 3 4 0.038524
l3 3 4 2.02428e-09
r4 4 5 0.0676758
l4 4 5 1.11916e-09
r5 5 6 0.12574
l5 5 6 6.54414e-10
r6 6 7 0.232595
l6 6 7 3.80978e-10
r7 7 8 0.453
l7 7 8 2.33517e-10
r8 8 9 0.909797
l8 8 9 1.47599e-10
r9 9 10 1.98682
l9 9 10 1.01442e-10
r10 10 11 4.66708
l10 10 11 7.49938e-11
r11 11 b 14.234
l11 11 b 7.19826e-11
.ends

* shunt arm, other half of the loss
.subckt channel_long_shunt a params: share=1
c0 a 0 {1e-13*share}
r1 a 1 {83689.1/share}
c1 1 0 {6.33913e-12*share}
r2 a 2 {146432/share}
c2 2 0 {1.1402e-12*share}
r3 a 3 {64894.6/share}
c3 3 0 {8.09713e-13*share}
r4 a 4 {36940.8/share}
c4 4 0 {4.47665e-13*share}
r5 a 5 {19882.3/share}
c5 5 0 {2.61765e-13*share}
r6 a 6 {10748.3/share}
c6 6 0 {1.52391e-13*share}
r7 a 7 {5518.76/share}
c7 7 0 {9.34067e-14*share}
r8 a 8 {2747.86/share}
c8 8 0 {5.90397e-14*share}
r9 a 9 {1258.29/share}
c9 9 0 {4.05769e-14*share}
r10 a 10 {535.667/share}
c10 10 0 {2.99975e-14*share}
r11 a 11 {175.635/share}
c11 11 0 {2.87931e-14*share}
.ends
