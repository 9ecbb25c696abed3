# Band span short at ss with small stage switches

With 2 um nfet and 4 um pfet switches in each stage, band 7 spanned only 1.26x at ss over 0.45 to 1.35 V although the tuning current doubled. The switches, not the starved header and footer, set the edge rate at the top of the window, so frequency rose only as the square root of the current or less. Switches of 5 um and 10 um let the starved devices set the current again, and the ss span rose to about 1.55x at the cost of some node capacitance.
