* Ports and mu factor of a two-port fixture

* Terminate nodes one and two in 50 ohm ports
VPORT1 one 0 dc 0 ac 0 portnum 1 z0 50
VPORT2 two 0 dc 0 ac 0 portnum 2 z0 50

.control
sp dec 10 10meg 20g
set mu_name = fixture
set mu_input = 1
set mu_output = 2
.include ../../benches/mu_factor.inc
if mu_ok > 0
  let mu_min = mu_least
  print mu_min mu_least_mhz mu_s21_peak_db mu_s21_peak_mhz
end
.endc
