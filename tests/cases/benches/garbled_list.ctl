.control
compose magnitudes values 10 3 1.0.3 0.1
.endc
