* deck_unparsed: a .param line that cannot be read
*------------------------------------------------------------------------------

.param ndiv = 16
.param tref 20n
.tran 10p 1u
.end
