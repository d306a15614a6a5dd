* ============================================================================
* rtw_osc.sp  rotary traveling-wave oscillator, eight segments
* ============================================================================
* Node k of line a is ak and of line b is bk. Segment 7 closes the Moebius
* ring: it joins node 7 (a, b) to node 0 (b, a), so line a runs on into b.
* Band code 15 switches every bank bit in and gives the lowest frequency.
* Direction cell k takes node k-2. Cells 0 and 1 reach back across the joint,
* so they take nodes 6 and 7 with lines a and b exchanged.

.subckt rtw_osc vctrl band3 band2 band1 band0 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ divp divn vdd vss

* ---------------------------------------------------------------- line
xseg0 a0 b0 a1 b1 vss rtw_seg
xseg1 a1 b1 a2 b2 vss rtw_seg
xseg2 a2 b2 a3 b3 vss rtw_seg
xseg3 a3 b3 a4 b4 vss rtw_seg
xseg4 a4 b4 a5 b5 vss rtw_seg
xseg5 a5 b5 a6 b6 vss rtw_seg
xseg6 a6 b6 a7 b7 vss rtw_seg
xseg7 a7 b7 b0 a0 vss rtw_seg

* ---------------------------------------------------------------- gain and direction
xgm0  a0 b0 vbn vbp vdd vss rtw_gm
xgm1  a1 b1 vbn vbp vdd vss rtw_gm
xgm2  a2 b2 vbn vbp vdd vss rtw_gm
xgm3  a3 b3 vbn vbp vdd vss rtw_gm
xgm4  a4 b4 vbn vbp vdd vss rtw_gm
xgm5  a5 b5 vbn vbp vdd vss rtw_gm
xgm6  a6 b6 vbn vbp vdd vss rtw_gm
xgm7  a7 b7 vbn vbp vdd vss rtw_gm
xdir0 a0 b0 b6 a6 vdd vss rtw_dir
xdir1 a1 b1 b7 a7 vdd vss rtw_dir
xdir2 a2 b2 a0 b0 vdd vss rtw_dir
xdir3 a3 b3 a1 b1 vdd vss rtw_dir
xdir4 a4 b4 a2 b2 vdd vss rtw_dir
xdir5 a5 b5 a3 b3 vdd vss rtw_dir
xdir6 a6 b6 a4 b4 vdd vss rtw_dir
xdir7 a7 b7 a5 b5 vdd vss rtw_dir

* ---------------------------------------------------------------- tuning
xbias vbias vbn vbp vdd vss rtw_vbias
xplate band3 band2 band1 band0 plate3 plate2 plate1 plate0 vhigh vdd vss rtw_plate
xvar0 a0 b0 vctrl vbias vss rtw_var
xvar1 a1 b1 vctrl vbias vss rtw_var
xvar2 a2 b2 vctrl vbias vss rtw_var
xvar3 a3 b3 vctrl vbias vss rtw_var
xvar4 a4 b4 vctrl vbias vss rtw_var
xvar5 a5 b5 vctrl vbias vss rtw_var
xvar6 a6 b6 vctrl vbias vss rtw_var
xvar7 a7 b7 vctrl vbias vss rtw_var
xvarh0 a0 b0 vctrl vhigh vss rtw_var
xvarh1 a1 b1 vctrl vhigh vss rtw_var
xvarh2 a2 b2 vctrl vhigh vss rtw_var
xvarh3 a3 b3 vctrl vhigh vss rtw_var
xvarh4 a4 b4 vctrl vhigh vss rtw_var
xvarh5 a5 b5 vctrl vhigh vss rtw_var
xvarh6 a6 b6 vctrl vhigh vss rtw_var
xvarh7 a7 b7 vctrl vhigh vss rtw_var
xtank0 a0 b0 vss rtw_tank
xtank1 a1 b1 vss rtw_tank
xtank2 a2 b2 vss rtw_tank
xtank3 a3 b3 vss rtw_tank
xtank4 a4 b4 vss rtw_tank
xtank5 a5 b5 vss rtw_tank
xtank6 a6 b6 vss rtw_tank
xtank7 a7 b7 vss rtw_tank
xbank0_3 a0 b0 band3 plate3 vss rtw_bank m=8
xbank0_2 a0 b0 band2 plate2 vss rtw_bank m=4
xbank0_1 a0 b0 band1 plate1 vss rtw_bank m=2
xbank0_0 a0 b0 band0 plate0 vss rtw_bank m=1
xbank1_3 a1 b1 band3 plate3 vss rtw_bank m=8
xbank1_2 a1 b1 band2 plate2 vss rtw_bank m=4
xbank1_1 a1 b1 band1 plate1 vss rtw_bank m=2
xbank1_0 a1 b1 band0 plate0 vss rtw_bank m=1
xbank2_3 a2 b2 band3 plate3 vss rtw_bank m=8
xbank2_2 a2 b2 band2 plate2 vss rtw_bank m=4
xbank2_1 a2 b2 band1 plate1 vss rtw_bank m=2
xbank2_0 a2 b2 band0 plate0 vss rtw_bank m=1
xbank3_3 a3 b3 band3 plate3 vss rtw_bank m=8
xbank3_2 a3 b3 band2 plate2 vss rtw_bank m=4
xbank3_1 a3 b3 band1 plate1 vss rtw_bank m=2
xbank3_0 a3 b3 band0 plate0 vss rtw_bank m=1
xbank4_3 a4 b4 band3 plate3 vss rtw_bank m=8
xbank4_2 a4 b4 band2 plate2 vss rtw_bank m=4
xbank4_1 a4 b4 band1 plate1 vss rtw_bank m=2
xbank4_0 a4 b4 band0 plate0 vss rtw_bank m=1
xbank5_3 a5 b5 band3 plate3 vss rtw_bank m=8
xbank5_2 a5 b5 band2 plate2 vss rtw_bank m=4
xbank5_1 a5 b5 band1 plate1 vss rtw_bank m=2
xbank5_0 a5 b5 band0 plate0 vss rtw_bank m=1
xbank6_3 a6 b6 band3 plate3 vss rtw_bank m=8
xbank6_2 a6 b6 band2 plate2 vss rtw_bank m=4
xbank6_1 a6 b6 band1 plate1 vss rtw_bank m=2
xbank6_0 a6 b6 band0 plate0 vss rtw_bank m=1
xbank7_3 a7 b7 band3 plate3 vss rtw_bank m=8
xbank7_2 a7 b7 band2 plate2 vss rtw_bank m=4
xbank7_1 a7 b7 band1 plate1 vss rtw_bank m=2
xbank7_0 a7 b7 band0 plate0 vss rtw_bank m=1

* ---------------------------------------------------------------- buffers
xbufa0 a0 ck0 vdd vss rtw_buf
xbufb0 b0 ck4 vdd vss rtw_buf
* The divider taps have a buffer of their own (four stages into the CML cell's clock pins).
* Its first stage and a load inverter beside it add up to the tap buffer's input stage, so
* node 1 is loaded as every other node.
xbufa1 a1 divp vdd vss rtw_dbuf
xbufb1 b1 divn vdd vss rtw_dbuf
xbufa2 a2 ck1 vdd vss rtw_buf
xbufb2 b2 ck5 vdd vss rtw_buf
xbufa3 a3 vdd vss rtw_bufload
xbufb3 b3 vdd vss rtw_bufload
xbufa4 a4 ck2 vdd vss rtw_buf
xbufb4 b4 ck6 vdd vss rtw_buf
xbufa5 a5 vdd vss rtw_bufload
xbufb5 b5 vdd vss rtw_bufload
xbufa6 a6 ck3 vdd vss rtw_buf
xbufb6 b6 ck7 vdd vss rtw_buf
xbufa7 a7 vdd vss rtw_bufload
xbufb7 b7 vdd vss rtw_bufload

* Nodes 3, 5 and 7 carry a tap buffer's input stage and the gates of its output stage
* without the output devices, so they load the line as the tapped nodes do and draw no
* output-stage current.

.ends rtw_osc
