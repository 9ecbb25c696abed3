# logic: combinational loop through the lock enable

The fix for a locked output that outlived a restart first fed the restart request back into the lock detector's enable, while the detector's miscount, which is part of the restart request, was gated by that enable. This closed a combinational loop (enable, window end, miscount, restart, enable). The cocotb run of divider_write_while_locked, loss_of_lock and manual_codes did not finish in Icarus within ten minutes and was stopped. The window end no longer depends on the enable, since the cycle counter is held at zero while the detector is disabled, and the synthesis check counts any logic loop that Yosys reports as a latch. The bench then fails before it starts a simulation (latches = 1 on the looped detector).
