*------------------------------------------------------------------------------
* loop_filter.sp    second-order passive PLL loop filter
*------------------------------------------------------------------------------

.subckt loop_filter vctrl vss

* R1, two segments
* Each segment is 0.35 um by 12.3 um, 12.8 kOhm at tt with its end contacts,
* so R1 is 25.6 kOhm. The tune-tap ladder in bias is built from the same
* segment, and the two must change together to keep the trimmed loop gain.
XR1a  vctrl  mid    vss  sky130_fd_pr__res_high_po_0p35  l=12.3
XR1b  mid    zero   vss  sky130_fd_pr__res_high_po_0p35  l=12.3

* C1, 28 pF in sixteen units
XC1a  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1b  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1c  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1d  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1e  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1f  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1g  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1h  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1i  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1j  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1k  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1l  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1m  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1n  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1o  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4
XC1p  zero  vss  sky130_fd_pr__cap_mim_m3_1  w=29.4  l=29.4

* C2, 1.7 pF
XC2   vctrl  vss  sky130_fd_pr__cap_mim_m3_1  w=29  l=29

.ends
