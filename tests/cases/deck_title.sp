.param ndiv = 99
*------------------------------------------------------------------------------

.param tref = 20n
.end
