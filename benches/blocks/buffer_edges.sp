* Reference and logic buffer edges

vdd vdd 0 {vdd}

* reference from a 50 ohm source, refi loaded as at the top level
vref refsrc 0 pulse(0 {vdd} 2n 0.5n 0.5n 15.125n 31.25n)
rref refsrc ref 50
xref ref refi vdd 0 refbuf
cload_refi refi 0 25f

* logic output into a 50 fF load
vlog logsrc 0 pulse(0 {vdd} 2n 100p 100p 5n 10n)
xlb logsrc y vdd 0 logic_buf
cload_y y 0 50f

* div2 clock input, driven by an ideal edge to read its charge
vck ck 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
vrst rst 0 0
xd2 ck rst q2 vdd 0 div2

* A step limit that no source edge is a multiple of, so the step grid
* never lands within 1e-22 s of a breakpoint
.tran 2p 20n 0 1.93p
.save v(vdd) v(ref) v(refi) v(logsrc) v(y) i(vck)

.control
run
let vlo = v(vdd)[0]*0.2
let vhi = v(vdd)[0]*0.8
let vh = v(vdd)[0]/2

* 20 to 80 percent edges
meas tran refi_rise trig v(refi) val=$&vlo rise=1 targ v(refi) val=$&vhi rise=1
meas tran refi_fall trig v(refi) val=$&vhi fall=1 targ v(refi) val=$&vlo fall=1
meas tran y_rise trig v(y) val=$&vlo rise=1 targ v(y) val=$&vhi rise=1
meas tran y_fall trig v(y) val=$&vhi fall=1 targ v(y) val=$&vlo fall=1
meas tran refbuf_delay trig v(ref) val=$&vh rise=1 targ v(refi) val=$&vh rise=1
meas tran logic_buf_delay trig v(logsrc) val=$&vh rise=1 targ v(y) val=$&vh rise=1

* charge drawn by the div2 clock pin on a rising edge
meas tran qck integ i(vck) from=0.95n to=1.25n
let cin_ff = -qck/v(vdd)[0]*1e15
let refi_rise_ps = refi_rise*1e12
let refi_fall_ps = refi_fall*1e12
let y_rise_ps = y_rise*1e12
let y_fall_ps = y_fall*1e12
let refbuf_delay_ps = refbuf_delay*1e12
let logic_buf_delay_ps = logic_buf_delay*1e12
echo "refi_rise_ps = $&refi_rise_ps"
echo "refi_fall_ps = $&refi_fall_ps"
echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "logic_buf_rise_ps = $&y_rise_ps"
echo "logic_buf_fall_ps = $&y_fall_ps"
echo "logic_buf_delay_ps = $&logic_buf_delay_ps"
echo "div2_ck_cin_ff = $&cin_ff"
.endc
.end
