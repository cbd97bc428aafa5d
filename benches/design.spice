* Design parameters shared by the benches

* default boost code, the weakest code that writes the far cell with headroom at the slow corner
.param code_default=6
