* thurl fit test: a device the library does not have
X1 a a 0 0 sky130_fd_pr__nfet_nosuch L=1 W=1 nf=1
I1 0 a 1u
.control
op
print all
.endc
.end
