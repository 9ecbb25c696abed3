# No operating point at ff with a pfet-only filter resistor

With the filter resistor made of one subthreshold pfet, `signoff sim
signoff/pll.toml model --corner ff` on commit c72802d with that V-to-I
stopped with "bands at 0.706 V: 1062 MHz lies above the 977 MHz that set the
step". In the band runs at ff (-40 C), gmin stepping and source stepping
both failed, and ngspice took its operating point from a 10 us transient
from rest. That transient ran through the bypass timer in its 100 ns steps,
so the filter node was left 190 mV above fix. XMFC then carried little of
the fixed share, vbn sat 114 mV low and the top band at 1.35 V ran slower
than band 7 at 0.706 V.

The pfet passes no more than its subthreshold current, a fraction of a
nanoampere, when the filter node is pulled below fix, as gmin stepping
does, so the node jumps by about a volt within one gmin step. Operating
points of the band run at ff rerun by hand (the bands4 deck of the failed
run with the V-to-I replaced) failed gmin stepping with the pfet alone at
any resistance from about 5 to 120 MOhm.

Fixed. An nfet held below threshold by its own replica sits beside the
pfet, so the pair conducts more the further the filter node moves either
way. In the same deck gmin stepping then completes and the filter node
equals fix to 1 uV.
