.control
compose magnitudes values
.endc
