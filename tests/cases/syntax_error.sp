* syntax_error: a resistor line with a stray token
* ==============================================================================
* syntax_error.sp    resistor line that ngspice cannot read
* ==============================================================================

V1 a 0 1.2
R1 a 0 1k 7 @@

.control
tran 1e-12 1e-9
.endc
.end
