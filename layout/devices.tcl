#------------------------------------------------------------------------------
# devices.tcl    ring device cells from the kit's Magic generators
#------------------------------------------------------------------------------

# Every device is drawn by the kit's own generator, without a guard ring,
# under a cell named for its place in the ring; layout/ring.py places and
# wires them. Widths are per finger.

set devices {
    inv_header   sky130_fd_pr__pfet_01v8_lvt    {w 15.27 l 0.7  nf 16}
    inv_switchp  sky130_fd_pr__pfet_01v8        {w 12    l 0.15 nf 2}
    inv_switchn  sky130_fd_pr__nfet_01v8_lvt    {w 8     l 0.15 nf 2}
    inv_footer   sky130_fd_pr__nfet_01v8        {w 7.85  l 0.6  nf 8}
    latch_header sky130_fd_pr__pfet_01v8_lvt    {w 18.105 l 0.7 nf 3}
    latch_switchp sky130_fd_pr__pfet_01v8       {w 1.4   l 0.15 nf 1}
    latch_switchn sky130_fd_pr__nfet_01v8       {w 0.7   l 0.15 nf 1}
    latch_footer sky130_fd_pr__nfet_01v8        {w 5.255 l 0.6  nf 3}
    hold         sky130_fd_pr__nfet_01v8        {w 5     l 0.15 nf 2}
    bank_n0      sky130_fd_pr__nfet_01v8        {w 1.69  l 0.15 nf 1}
    bank_n1      sky130_fd_pr__nfet_01v8        {w 1.855 l 0.15 nf 2}
    bank_n2      sky130_fd_pr__nfet_01v8        {w 3.4   l 0.15 nf 2}
    bank_n3      sky130_fd_pr__nfet_01v8        {w 2.46  l 0.15 nf 1}
    bank_n4      sky130_fd_pr__nfet_01v8        {w 2.63  l 0.15 nf 2}
    bank_p       sky130_fd_pr__pfet_01v8        {w 0.42  l 0.15 nf 1}
    bank_c0      sky130_fd_pr__cap_mim_m3_1     {w 2.5  l 2.5}
    bank_c1      sky130_fd_pr__cap_mim_m3_1     {w 3.71 l 3.71}
    bank_c2      sky130_fd_pr__cap_mim_m3_1     {w 5.5  l 5.5}
    bank_c3      sky130_fd_pr__cap_mim_m3_1     {w 3.3  l 3.3}
    bank_c4      sky130_fd_pr__cap_mim_m3_1     {w 4.65 l 4.65}
    foot_res     sky130_fd_pr__res_high_po_5p73 {l 1.32}
    latch_res    sky130_fd_pr__res_high_po_5p73 {l 6.16}
    ctl_n4       sky130_fd_pr__nfet_01v8        {w 4     l 0.15 nf 1}
    ctl_p8       sky130_fd_pr__pfet_01v8        {w 8     l 0.15 nf 1}
    ctl_n2       sky130_fd_pr__nfet_01v8        {w 2     l 0.15 nf 1}
    ctl_p4       sky130_fd_pr__pfet_01v8        {w 4     l 0.15 nf 1}
    ctl_n1       sky130_fd_pr__nfet_01v8        {w 1     l 0.15 nf 1}
    ctl_p2       sky130_fd_pr__pfet_01v8        {w 2     l 0.15 nf 1}
    ctl_p1       sky130_fd_pr__pfet_01v8        {w 1     l 0.15 nf 1}
    ctl_n05      sky130_fd_pr__nfet_01v8        {w 0.5   l 0.15 nf 1}
    ready_p      sky130_fd_pr__pfet_01v8_lvt    {w 1     l 0.35 nf 1}
    kick_cap     sky130_fd_pr__cap_mim_m3_1     {w 5.2  l 5.2}
}

set out $env(DEVICES_GDS)
load devices -force
set x 0
foreach {name type params} $devices {
    set cell [magic::gencell_makecell sky130::$type {*}$params guard 0]
    cellname rename $cell $name
    box values $x 0 $x 0
    getcell $name
    set x [expr {$x + 10000}]
}
select top cell
gds write $out
quit -noprompt
