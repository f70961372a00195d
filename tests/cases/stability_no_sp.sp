Matched pad read without an sp analysis

.param loss=1.9952623149688795 rshunt={50 * (loss + 1) / (loss - 1)} rseries={50 * (loss * loss - 1) / (2 * loss)}
RSHUNTONE one 0 {rshunt}
RSERIES one two {rseries}
RSHUNTTWO two 0 {rshunt}
VPORT1 one 0 dc 0 ac 0 portnum 1 z0 50
VPORT2 two 0 dc 0 ac 0 portnum 2 z0 50

.control
op
set mu_name = fixture
set mu_input = 1
set mu_output = 2
.include ../../benches/mu_factor.inc
if mu_ok > 0
  let mu_min = mu_least
  print mu_min mu_least_mhz
end
.endc
.end
