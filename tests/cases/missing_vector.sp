* missing_vector: a clean run that writes a vector it never computed
* ==============================================================================
* missing_vector.sp    write of an absent vector
* ==============================================================================

V1 a 0 pwl(0 0 1e-9 1.2)
R1 a 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 1e-11 2e-9
wrdata missing_vector.dat v(a) v(nowhere)
echo "deck complete"
.endc
.end
