Driver pair gain at each decoder code

* Counts of 2.4 GHz carrier cycles. Each window starts with a decoder clock
* edge, one cycle after its inputs change, and holds its code for the CG
* settling bound, 18 tank cycles and the 4 cycles that are read.
* A CG line follows VCG within 10 cycles of the edge, but VCG itself recovers
* from a code change over about 100 cycles, and path A's gain follows it. With
* a bound of 12 cycles switch_dip read 0.13 to 0.14 dB, and with 24 it reads
* under 0.1 dB, half its limit, so the bound is 24.
* The drive is small, so 20 samples a cycle suffice. Each code's gain reads
* at most 0.09 dB below a run with 40.
.param f0=2.4e9 samples_per_cycle=20 edge_cycles=0.24
.param setup_cycles=1 settle_cycles=24 tank_cycles=18 read_cycles=4
.param window_cycles={setup_cycles + settle_cycles + tank_cycles + read_cycles}
.param windows=11 drive=0.01
.param tw={window_cycles / f0} te={edge_cycles / f0} tc={setup_cycles / f0}
.csparam f0={f0}
.csparam read_cycles={read_cycles}
.csparam setup_cycles={setup_cycles}
.csparam window_cycles={window_cycles}
.csparam windows={windows}
.csparam time_step={1 / (f0 * samples_per_cycle)}
.csparam stop_time={windows * window_cycles / f0}

* Block
XDUT vdd_pin vdda vddb 0 iref inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b
+ en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 driver_pair

* Supply, with the pin and each drain feed read through its own 0 V source
VDD vdd 0 {vdd}
VPIN vdd vdd_pin 0
VFEEDA vdd vdda 0
VFEEDB vdd vddb 0

* Reference from bias/iref of the params, written out by make build
.include ../build/schematic/bias.inc
IREF vdd iref {iref}

* Loads of 200 ohm differential, fed from each path's drain supply
.include load.inc
XLOADA outp_a outn_a vdda load200
XLOADB outp_b outn_b vddb load200

* Small-signal drive, differential, 50 ohm per side, the same on both paths
VDRIVE drive 0 SIN(0 {drive} {f0})
ESPA srcp_a 0 drive 0 0.5
ESNA srcn_a 0 drive 0 -0.5
RSPA srcp_a inp_a 50
RSNA srcn_a inn_a 50
ESPB srcp_b 0 drive 0 0.5
ESNB srcn_b 0 drive 0 -0.5
RSPB srcp_b inp_b 50
RSNB srcn_b inn_b 50

* Decoder inputs at 3.3 V levels, each changed at the start of its window
* Windows 0 to 7 take codes 0 to 7 with both paths on. Window 8 turns path B
* on alone and window 9 path A alone, both at code 7. Window 10 turns both on,
* so path B switches from code 0 to 7 while path A holds code 7.
VRST rst_n 0 PWL(0 0 {tc / 2} 0 {tc / 2 + te} 3.3)
VCLK clk 0 PULSE(0 3.3 {tc} {te} {te} {tw / 2} {tw})
VLOAD load 0 PULSE(0 3.3 {tc / 2} {te} {te} {tw / 2} {tw})
VRAW raw 0 0
VCODE0 code0 0 PWL(0 0 {tw} 0 {tw + te} 3.3 {2 * tw} 3.3 {2 * tw + te} 0 {3 * tw} 0 {3 * tw + te} 3.3
+ {4 * tw} 3.3 {4 * tw + te} 0 {5 * tw} 0 {5 * tw + te} 3.3 {6 * tw} 3.3 {6 * tw + te} 0
+ {7 * tw} 0 {7 * tw + te} 3.3)
VCODE1 code1 0 PWL(0 0 {2 * tw} 0 {2 * tw + te} 3.3 {4 * tw} 3.3 {4 * tw + te} 0
+ {6 * tw} 0 {6 * tw + te} 3.3)
VCODE2 code2 0 PWL(0 0 {4 * tw} 0 {4 * tw + te} 3.3)
VPATHA path_on0 0 PWL(0 3.3 {8 * tw} 3.3 {8 * tw + te} 0 {9 * tw} 0 {9 * tw + te} 3.3)
VPATHB path_on1 0 PWL(0 3.3 {9 * tw} 3.3 {9 * tw + te} 0 {10 * tw} 0 {10 * tw + te} 3.3)
VMODE mode 0 0

* Decoder from rtl/mode_decoder.v, built by make build
* Ports cross d_cosim in declaration order with each bus MSB first.
AIN [clk rst_n load code2 code1 code0 path_on1 path_on0 raw mode mode mode mode mode mode]
+ [d_clk d_rst_n d_load d_code2 d_code1 d_code0 d_path_on1 d_path_on0 d_raw
+ d_mode5 d_mode4 d_mode3 d_mode2 d_mode1 d_mode0] logic_in
.model logic_in adc_bridge(in_low=1.0 in_high=2.3 rise_delay=100p fall_delay=100p)
ADECODER [d_clk d_rst_n d_load d_code2 d_code1 d_code0 d_path_on1 d_path_on0 d_raw
+ d_mode5 d_mode4 d_mode3 d_mode2 d_mode1 d_mode0]
+ [d_en_a2 d_en_a1 d_en_a0 d_en_b2 d_en_b1 d_en_b0] mode_decoder
.model mode_decoder d_cosim simulation="$ROOT/build/rtl/mode_decoder.so" delay=300p
AOUT [d_en_a0 d_en_a1 d_en_a2 d_en_b0 d_en_b1 d_en_b2] [en_a0 en_a1 en_a2 en_b0 en_b1 en_b2] logic_out
.model logic_out dac_bridge(out_low=0 out_high=3.3 t_rise=100p t_fall=100p)

.control
set num_threads=1

* Run every window in one transient from the operating point, all enables off
tran $&time_step $&stop_time 0 $&time_step
linearize

* Give each window its enables from the decoder's truth table
* Windows 0 to 7 hold codes 0 to 7 on both paths, 8 path B alone, 9 path A
* alone and 10 both at code 7.
let weight_a = vector(windows)
let weight_b = vector(windows)
let index = 0
while index < 8
  let weight_a[index] = index
  let weight_b[index] = index
  let index = index + 1
end
let weight_a[8] = 0
let weight_b[8] = 7
let weight_a[9] = 7
let weight_b[9] = 0
let weight_a[10] = 7
let weight_b[10] = 7

* Read each window over its last cycles
let window_end = vector(windows)
let index = 0
while index < windows
  let window_end[index] = (index + 1) * window_cycles / f0
  let index = index + 1
end
let vin_a = v(inp_a) - v(inn_a)
let vin_b = v(inp_b) - v(inn_b)
let vout = v(outp_a) - v(outn_a)
let vin = vin_a
.include window_reads.inc
* An ideal off path reads exactly zero, so floor the ratio at -240 dB
let gain_a = db(amp_out / amp_in + 1e-12)
let vout = v(outp_b) - v(outn_b)
let vin = vin_b
.include window_reads.inc
let gain_b = db(amp_out / amp_in + 1e-12)

* Show the enables that each window read
* A decoder library that fails to load leaves every enable low without an
* error from the simulator, so a run in which no enable rose gives no figures.
let enables_seen = 0
let index = 0
while index < windows
  let sample_time = window_end[index] - read_cycles / f0
  let bits_a = 0
  let bits_b = 0
  let bit = 0
  while bit < 3
    meas tran level_a find v(en_a$&bit) at=$&sample_time
    meas tran level_b find v(en_b$&bit) at=$&sample_time
    if level_a > 1.65
      let bits_a = bits_a + 2 ^ bit
    end
    if level_b > 1.65
      let bits_b = bits_b + 2 ^ bit
    end
    let bit = bit + 1
  end
  echo window $&index enables a $&bits_a b $&bits_b
  let enables_seen = enables_seen + bits_a + bits_b
  let index = index + 1
end

* Take the figures only once the decoder has driven an enable
if enables_seen > 0
  * Print each path's gain at each code with both paths on
  let gain_a_code0_db = gain_a[0]
  let gain_b_code0_db = gain_b[0]
  let gain_a_code1_db = gain_a[1]
  let gain_b_code1_db = gain_b[1]
  let gain_a_code2_db = gain_a[2]
  let gain_b_code2_db = gain_b[2]
  let gain_a_code3_db = gain_a[3]
  let gain_b_code3_db = gain_b[3]
  let gain_a_code4_db = gain_a[4]
  let gain_b_code4_db = gain_b[4]
  let gain_a_code5_db = gain_a[5]
  let gain_b_code5_db = gain_b[5]
  let gain_a_code6_db = gain_a[6]
  let gain_b_code6_db = gain_b[6]
  let gain_a_code7_db = gain_a[7]
  let gain_b_code7_db = gain_b[7]
  print gain_a_code0_db gain_a_code1_db gain_a_code2_db gain_a_code3_db gain_a_code4_db gain_a_code5_db gain_a_code6_db gain_a_code7_db
  print gain_b_code0_db gain_b_code1_db gain_b_code2_db gain_b_code3_db gain_b_code4_db gain_b_code5_db gain_b_code6_db gain_b_code7_db
  let gain_a_off_db = gain_a[8]
  let gain_b_alone_db = gain_b[8]
  let gain_a_alone_db = gain_a[9]
  let gain_b_off_db = gain_b[9]
  let gain_a_switch_db = gain_a[10]
  let gain_b_switch_db = gain_b[10]
  print gain_a_off_db gain_b_alone_db gain_a_alone_db gain_b_off_db gain_a_switch_db gain_b_switch_db

  * Take the least step between neighbouring codes of either path
  let min_step_db = gain_a[1] - gain_a[0]
  let index = 1
  while index < 8
    let step_a = gain_a[index] - gain_a[index - 1]
    let step_b = gain_b[index] - gain_b[index - 1]
    if step_a < min_step_db
      let min_step_db = step_a
    end
    if step_b < min_step_db
      let min_step_db = step_b
    end
    let index = index + 1
  end

  * Count the windows whose gain disagrees with the decoder's truth table
  * A path's weight in a window is read from its gain against its gain at code 7
  * (window 7), and disagrees when it does not round to the table's weight. A
  * code whose gain is not above the code below it disagrees in order. A
  * disagreement is a figure, not a simulator error, so its line is no error.
  let map_errors = 0
  let slot = 0
  while slot < 2
    set path = a
    let gains = gain_a
    let weights = weight_a
    if slot > 0
      set path = b
      let gains = gain_b
      let weights = weight_b
    end
    let reference_db = gains[7]
    let index = 0
    while index < windows
      let weight_read = 7 * 10 ^ ((gains[index] - reference_db) / 20)
      let weight_table = weights[index]
      let wrong = 0
      if abs(weight_read - weight_table) >= 0.5
        let wrong = 1
      end
      if index > 0 & index < 8
        if gains[index] <= gains[index - 1]
          let wrong = 1
        end
      end
      if wrong > 0
        echo map: path $path in window $&index reads weight $&weight_read against $&weight_table of the truth table
        let map_errors = map_errors + 1
      end
      let index = index + 1
    end
    let slot = slot + 1
  end

  * Compare path A's gain after path B switches on with its gain at code 7
  * Both windows end with both paths at code 7, so only the switch differs.
  let switch_dip_db = abs(gain_a[10] - gain_a[7])

  * Take the VCG droop of the change from code 3 to 4 on both paths
  * The droop runs from VCG over the cycle before the clock edge of window 4 to
  * its least value in that window. VCG in the code 0 window is its settled
  * value, because the enable drivers draw no standing current, and the sag
  * below it shows how far the rail has recovered between windows.
  let start_time = window_end[0] - 1 / f0
  let stop_time = window_end[0]
  meas tran vcg_settled_v avg v(xdut.vcg) from=$&start_time to=$&stop_time
  let start_time = (4 * window_cycles + setup_cycles - 1) / f0
  let stop_time = (4 * window_cycles + setup_cycles) / f0
  meas tran vcg_before_v avg v(xdut.vcg) from=$&start_time to=$&stop_time
  let start_time = stop_time
  let stop_time = window_end[4]
  meas tran vcg_least_v min v(xdut.vcg) from=$&start_time to=$&stop_time
  let vcg_droop_v = vcg_before_v - vcg_least_v
  let vcg_sag_v = vcg_settled_v - vcg_least_v
  print vcg_settled_v vcg_before_v vcg_least_v vcg_sag_v

  * Take the rise of VCG above its settled value, as segments turn off
  * The follower cannot sink, so charge pushed into VCG would stay there.
  let start_time = 0
  let stop_time = window_end[windows - 1]
  meas tran vcg_peak_v max v(xdut.vcg) from=$&start_time to=$&stop_time
  let vcg_rise_v = vcg_peak_v - vcg_settled_v
  print vcg_rise_v

  print min_step_db map_errors switch_dip_db vcg_droop_v
else
  echo "Error: no enable rose in any window, so the decoder did not run under d_cosim"
end
.endc
.end
