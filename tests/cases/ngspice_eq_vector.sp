* run_ngspice check: eq in a vector list is read as the operator
v1 a 0 dc 1
r1 a eq 1k
r2 eq 0 1k
.control
op
wrdata out.txt v(a) v(eq)
echo case_done
.endc
.end
