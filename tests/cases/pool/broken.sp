* egal pool probe
*=======================================================================
* broken.sp    a divider that calls a subcircuit nobody defines
*=======================================================================
V1 top 0 1.2
X1 top middle nokit_divider
.control
op
echo bench done
quit
.endc
.end
