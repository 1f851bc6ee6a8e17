* egal pool probe
*=======================================================================
* divider.sp    resistor divider for the parallel runner
*=======================================================================
V1 top 0 1.2
R1 top middle 1k
R2 middle 0 3k
.control
op
print v(middle)
echo bench done
quit
.endc
.end
