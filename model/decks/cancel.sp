vcm kick cancellation: charge drawn from vcm as the capacitor joins vcm and as it returns to ground

.include "@header@"
.include "@netlist@"
@cell@

* supplies; vcm held at its buffered level, its meter positive into the cell
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}
vcommon vcm_source 0 @vcm@
vmeter vcm_source vcm 0

* cancel through a kit buffer, as at the top level
vphase phase 0 pwl(0 0 10n 0 10.15n {vddd} 40n {vddd} 40.15n 0)
xdrive phase 0 0 vddd vddd cancel sky130_fd_sc_hd__buf_2
xcancel cancel vcm vdda 0 vcm_cancel

.control
set num_threads=1
save vmeter#branch cancel xcancel.bottom
tran 5p 70n 0 5p
meas tran rise integ i(vmeter) from=5n to=35n
meas tran fall integ i(vmeter) from=35n to=65n
meas tran joined find v(xcancel.bottom) at=35n
meas tran returned find v(xcancel.bottom) at=65n
let rise_fc = rise * 1e15
let fall_fc = fall * 1e15
print rise_fc fall_fc joined returned
.endc

.end
