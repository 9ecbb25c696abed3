# Multi-finger devices take the wrong model bin, so the loop stops at ss and ff

The loop bench's first run at ss stopped before its first step with
"Fatal: Pclm = -0.0686 is not positive" on a clock_dummy nfet
(w = 5, nf = 5, l = 0.15), and at ff the lane-sampler load's reset pfet
(w = 4, nf = 4, l = 0.15) stopped it with a negative saturation velocity.
Both devices run at tt without an error, but with the wrong current. In
single-device hand runs at tt, the pfet of w = 4, nf = 4 drew 76 uA where
four pfets of w = 1 drew 4 x 44.6 uA, and the bias's nfet of w = 15, nf = 6,
l = 2 drew 4.28 uA where six of w = 2.5 drew 6 x 0.62 uA.

The kit's models are binned by finger width, but this ngspice picks the bin
by the total width unless `.option wnflag=1` is given. The device is then
evaluated at the finger width with the parameters of a bin fitted for a
device nf times wider, which is a wrong current at best and a fatal model
check at ss and ff. The header that signoff hands the benches carries no
such option. Every block that uses nf is affected: the ring's headers,
footers and rail switches, the clock dummies, the pump's units, the bias
and the sampler load.

With `.option wnflag=1` in the same hand runs, the pfet drew 178.3 uA, four
times 44.6 uA, and the nfet 3.715 uA, six times 0.619 uA, at tt, and neither
stopped at ss or ff. Adding `options = "wnflag=1"` to the `[spice]` table of
the sign-off configuration puts the option into every header (checked on a
header written by `signoff sim`).

Fixed: the sign-off configuration now sets `options = "wnflag=1"`. With it
the loop bench ran at tt and ss without a model check, and on the plain
sampler load at ff, where the hand runs had needed a copy with the fingers
split into single devices.
