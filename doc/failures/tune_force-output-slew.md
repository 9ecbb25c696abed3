# tune_force: undershoot on the high to low step

With a 40 uA sink under the output pfet, the high to low step (0.57 V at tt) undershot by 35 % at every corner and took vctrl down to 0.41 V, below the tuning window, before it settled in 0.17 us. R1 alone draws 25 uA at the start of that step, so the first stage had to cut the output pfet off entirely, and vctrl kept falling while the first stage pulled its gate back through the Miller capacitor. The sink is now 80 uA with the output pfet twice as wide, so the pfet only throttles back. The undershoot is 5 to 9 % and the step settles in 0.10 us at worst.
