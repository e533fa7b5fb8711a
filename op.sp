.control
set num_threads=1
op
print v(x) v(xdut.ng) v(xdut.pg) v(xdut.g) v(xdut.h) v(xdut.fa) v(xdut.fb) v(xdut.na) v(xdut.tail) v(xdut.vbcp) v(xdut.vbcn) v(xdut.d1) v(xdut.e1) v(xdut.mc) v(xdut.d3) v(xdut.e3) v(z)
.endc
.end
