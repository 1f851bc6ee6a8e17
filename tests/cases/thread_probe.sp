* egal thread probe
*=======================================================================
* thread_probe.sp    one nMOS operating point, reports its thread count
*=======================================================================
.lib cornerMOSlv.lib mos_tt
XM1 drain gate 0 0 sg13_lv_nmos w=0.30u l=0.13u
Vdrain drain 0 1.2
Vgate  gate  0 1.2
.control
op
echo threads = $num_threads
print i(Vdrain)
.endc
.end
