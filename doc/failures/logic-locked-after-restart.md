# logic: locked held for a cycle after a restart

The first lock detector took the sequencer's tracking state as its enable, and that state is a register that falls on the edge at which a restart is taken. In the cocotb case divider_write_while_locked (`python3 scripts/logic.py` with the loop model at tt, N written from 16 to 12 while locked), locked was still high in the first cycle after the restart, with en_pump already low and en_force high, and the bench's lock check for the second calibration read the first cycle of the restart as locked. The detector now takes an enable that also falls in the cycle of a start or a restart, so locked falls on the same edge as en_pump. The case passes, and loss_of_lock shows locked falling with en_pump on a miscount.
