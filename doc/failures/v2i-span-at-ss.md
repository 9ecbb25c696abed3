# Band span short at ss from the tuning resistor

With five fixed-share copies (about 100 uA) and a 4.5 um tuning resistor, ring_bands at ss gave spans of 1.42 to 1.45 against the 1.45 limit while tt gave 1.66 to 1.70. The res_high_po tuning resistor reads about 30 % higher at ss (high corner and 125 C) than at tt, so the tuning current at 1.35 V falls while the fixed share, a copy of the bias current, holds. The fixed share was cut to four copies (about 80 uA) and the resistor shortened to 3.8 um, which lowers the bottom of each band more than its top. The ss span then reached 1.58 to 1.61 (ring_bands through signoff), at the cost of a higher oscillator gain at tt and ff.
