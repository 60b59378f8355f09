* measured: one measurement echoed the way the leakage deck does it
* ==============================================================================
* measured.sp    divider voltage echoed as a named value
* ==============================================================================

V1 a 0 1.2
R1 a b 1k
R2 b 0 3k

.control
op
let half = v(b)
echo "divider_voltage = $&half"
.endc
.end
