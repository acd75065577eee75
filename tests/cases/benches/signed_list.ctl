.control
compose magnitudes values 10 -10 1 -1
.endc
