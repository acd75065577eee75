.control
tran 10p 10n 0 20p
meas tran first_outp find v(OUTP) at=9n
meas tran first_outn find v(OUTN) at=9n
.endc
