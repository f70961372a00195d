Symmetric network read through the bench's ideal baluns

* Half circuits of series rseries and shunt rground, with the cross resistor halved
* and the cross capacitor doubled in the differential half only
.param rseries=20 rground=100 rcross=100 ccross=1e-12
RSERIESP inp outp {rseries}
RSERIESN inn outn {rseries}
RGROUNDP outp 0 {rground}
RGROUNDN outn 0 {rground}
RCROSS outp outn {rcross}
CCROSS outp outn {ccross}

* Mixed-mode ports with the bench's reference impedances
.include ../../benches/balun.inc
XBALUNIN inp inn diff_in common_in 0 balun
XBALUNOUT outp outn diff_out common_out 0 balun
VPORT1 diff_in 0 dc 0 ac 0 portnum 1 z0 100
VPORT2 diff_out 0 dc 0 ac 0 portnum 2 z0 200
VPORT3 common_in 0 dc 0 ac 0 portnum 3 z0 25
VPORT4 common_out 0 dc 0 ac 0 portnum 4 z0 50

.control
sp dec 10 10meg 20g

* Read each mode as the bench does
let port = 1
foreach mode diff common
  set mu_name = $mode
  set mu_input = "$&port"
  let port = port + 1
  set mu_output = "$&port"
  let port = port + 1
  .include ../../benches/mu_factor.inc
  if mu_ok > 0
    let {$mode}_mu = mu_least
    let {$mode}_mu_mhz = mu_least_mhz
    let {$mode}_s21_db = mu_s21_peak_db
    let {$mode}_s21_mhz = mu_s21_peak_mhz
    print {$mode}_mu {$mode}_mu_mhz {$mode}_s21_db {$mode}_s21_mhz
  end
end

* Take the largest conversion between the modes
let conversion = vecmax(mag(S_3_1)) + vecmax(mag(S_4_1)) + vecmax(mag(S_3_2)) + vecmax(mag(S_4_2))
print conversion
.endc
.end
