# Loop-filter fault still inside the bandwidth limits at tt

The planted loop-filter fault drew R1's second segment at a tenth of its
length (R1 15.4 kOhm for 26.5 kOhm). With the flat-temperature Iu and the
all-MIM ring, the typical loop runs at 1.61 to 1.90 MHz, and the faulted
model bench at tt read 1.025 MHz, inside the 1 to 3 MHz of
loop_bandwidth_typical, so the fault was not caught in the CI run of
commit 4e35b9c. The fault is now a wiring slip: the second segment's first
end on vctrl instead of the node between the segments, which halves R1
(13.2 kOhm). The faulted model bench at tt reads 0.943 MHz and a phase
margin of 46.2 degrees (hand run of 2026-12-22 on a patched copy), so
loop_bandwidth_typical goes from pass to fail.
