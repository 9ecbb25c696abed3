# Model with the tuning lag alone: first peak 14 % short at tt

The agreement bench (`signoff sim signoff/pll.toml agreement --corner tt` on
commit c72802d, 2026-12-22) started the transistor loop in lock at N = 15
(band 5, pump code 3, vctrl 0.8316 V) with fdiv 503 ps late. The transistors'
first zero crossing fell 12.41 periods after the step and their first peak
was -117.3 ps at 22.7 periods. The model of that commit crossed at 13.23 and
peaked at -92.8 ps, and its model_error_pct, then the largest gap up to the
later first peak, read 5.7 %.

The tuning path's lag was put into the loop model and the plant first, as one
pole at the lag measured by the model bench's tuning runs (7.40 ns at the mid
tap at tt, 12.3 ns at 0.45 V). Recomputed on the same transistor sequence, the
plant crossed zero at 13.05 periods and peaked at -100.7 ps at 23.2 periods.
The four parts of the new model_error_pct read 3.8 % (gap), 14.2 % (peak
height), 2.3 % (peak time) and 5.2 % (zero crossing). The lag took a third of
the peak's shortfall and cost 2.5 degrees of phase margin.

The rest came from the phase detector's inputs. In the transistor loop the up
pulse ran 12.2 ps longer than the phase error while fdiv was late and 8.2 ps
while it was early, because the reference reaches the PFD through two kit
inverters and fdiv from the program counter, whose edges the PFD answers
10.5 ps apart (146.3 ps from ref to up, 156.8 ps from fdiv to dn). The loop
therefore settles with fdiv about 10 ps early, and a step placed from zero
error is a step onto that offset. The model bench's PFD run drove both inputs
through equal inverters and read under 1 ps. Replaying the measured up and dn
pulses through the pump and filter of the parameter table matched vctrl
within 0.08 mV over the run, and the ring's period in every divider cycle
followed the band curve through the lag within 10 ppm, so the pump, the
filter's values and the oscillator were not the cause.

Fixed by the pump pulse run, which measures the pump's charge against the
phase error with the core's drivers into the PFD (11.7 ps of up pulse beyond
the error at tt). With it the same sequence reads 1.3, 2.2, 2.3 and 1.7 %.
