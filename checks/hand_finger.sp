Unit finger current for the hand check

* Sizes, bias, supply and the first guess of the intermediate node are given as .param lines by checks/hand.py

* Input finger at the gate bias with its drain held at the intermediate node
XIN din gin 0 0 sky130_fd_pr__nfet_01v8 w={w_input} l={l_input}
VDIN din 0 {vx_start}
VGIN gin 0 {vb}

* Cascode finger alone, gate at VCASC, drain at the supply, source sunk by a current source
XCAS dcas gcas scas 0 sky130_fd_pr__nfet_g5v0d10v5 w={w_cascode} l={l_cascode}
VDCAS dcas 0 {vdd}
VGCAS gcas 0 {vcasc}
ICAS scas 0 10u

.control
set num_threads=1
op

* Settle the intermediate node in a fixed number of passes
* Each pass feeds the input finger's current to the cascode and puts the cascode's source voltage on the input drain
repeat 12
  let id = -i(vdin)
  let vx = v(scas)
  set id_text = "$&id"
  set vx_text = "$&vx"
  alter icas dc = $id_text
  alter vdin dc = $vx_text
  op
end

let finger_ua = -1e6 * i(vdin)
let vx_v = v(din)
let residue_mv = 1000 * (v(scas) - v(din))
print finger_ua vx_v residue_mv
.endc
.end
