* deck_duplicate: one name set twice and one mark used twice
*------------------------------------------------------------------------------

.param ndiv = 16
.param tref = 20n

.subckt divider_stub in out
.param ndiv = 12
Rstub  in  out  1k         $ mark stub
.ends

Rload  a   0    1k         $ mark stub
.tran 10p 1u
.end
