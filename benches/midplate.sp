midplate: DC split of the output stack with unequal dielectric leakage
* ==========================================================================
* midplate.sp   settled middle-plate level of bb_cout at 9.27 V
* ==========================================================================

* --------------------------------------------------------------------------
* include
* --------------------------------------------------------------------------

.include cells/bb_div.spice
.include cells/bb_cout.spice

* --------------------------------------------------------------------------
* supplies and output
* --------------------------------------------------------------------------

VSUPPLY  VDD 0 {vdd}
VOUTSRC  VOUT_SOURCE 0 9.27
ROUTSRC  VOUT_SOURCE VOUT 1k
VRANGE   RANGE 0 {vdd}

* --------------------------------------------------------------------------
* DUT
* --------------------------------------------------------------------------

XDIV     VOUT VMID RANGE VFB VDD 0 bb_div
XCOUT    VOUT VMID 0 bb_cout

* --------------------------------------------------------------------------
* leakage
* --------------------------------------------------------------------------

* After minutes at 9.27 V only DC paths set VMID. The dielectric leakage of
* the two halves is taken as 4.6 pA and 1.15 pA (4 to 1, far past the 1.25
* to 1 at which a floating plate would break the rating), which is well
* above what a MIM of this size leaks.
RLEAKU   VOUT VMID 1T
RLEAKL   VMID 0    4T

.control
set num_threads=1
op
let vmid_v          = v(vmid)
let upper_half_v    = v(vout) - v(vmid)
let lower_half_v    = v(vmid)
let cout_half_max_v = max(upper_half_v, lower_half_v)
let split_pct       = 100 * v(vmid) / v(vout)
print vmid_v upper_half_v lower_half_v cout_half_max_v split_pct
.endc

.end
