Finger deck with a device that the kit does not have

XIN din gin 0 0 sky130_fd_pr__nfet_no_such_device w={w_input} l={l_input}
VDIN din 0 {vx_start}
VGIN gin 0 {vb}

.control
set num_threads=1
op
let finger_ua = -1e6 * i(vdin)
let vx_v = v(din)
let residue_mv = 0
print finger_ua vx_v residue_mv
.endc
.end
