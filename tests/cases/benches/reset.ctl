.control
tran 10p 20n 0 20p
meas tran decided_outp find v(OUTP) at=9.8n
meas tran decided_outn find v(OUTN) at=9.8n
meas tran reset_outp find v(OUTP) at=12n
meas tran reset_outn find v(OUTN) at=12n
meas tran late_outp find v(OUTP) at=14.9n
meas tran late_outn find v(OUTN) at=14.9n
.endc
