* phases_state: raw file for the ring state tests
*------------------------------------------------------------------------------

.subckt stage a b
R1    a    mid   1k
C1    mid  b     100f
.ends

* supplies and source
Vin    in     0  pulse(0 1.8 0 100p 100p 0.4n 1n)
Vq     quiet  0  0.9

* moving and static nodes
R1     in     out0  1k
C1     out0   0     100f
X1     out0   0     stage
X2     quiet  0     stage

.control
set num_threads=1
set filetype=binary
tran 20p 3n
write phases_state.bin
.endc
.end
