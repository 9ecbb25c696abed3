* deck_control_mark: a mark inside the control section
*------------------------------------------------------------------------------

.param ndiv = 16
.control
set num_threads=1
tran 10p 1u                $ mark stop
.endc
.end
