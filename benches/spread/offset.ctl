* Placeholder for the offset bench of the spread comparator: it runs the transient and prints no figure.
.control
tran 10p 30n 0 50p
.endc
