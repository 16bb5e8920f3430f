* x
.ENDS
