* missing_model: a transistor whose model is never defined
* ==============================================================================
* missing_model.sp    transistor with an undefined model
* ==============================================================================

V1 a 0 1.2
M1 a a 0 0 nomodel w=1u l=1u

.control
op
.endc
.end
