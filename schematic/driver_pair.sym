v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -260 160 -260 {}
L 4 160 -260 160 260 {}
L 4 160 260 -160 260 {}
L 4 -160 260 -160 -260 {}
L 4 -80 -280 -80 -260 {}
L 4 0 -280 0 -260 {}
L 4 80 -280 80 -260 {}
L 4 0 260 0 280 {}
L 4 -180 -220 -160 -220 {}
L 4 -180 -160 -160 -160 {}
L 4 -180 -120 -160 -120 {}
L 4 -180 -60 -160 -60 {}
L 4 -180 -20 -160 -20 {}
L 4 160 -160 180 -160 {}
L 4 160 -120 180 -120 {}
L 4 160 -60 180 -60 {}
L 4 160 -20 180 -20 {}
L 4 -180 40 -160 40 {}
L 4 -180 80 -160 80 {}
L 4 -180 120 -160 120 {}
L 4 -180 160 -160 160 {}
L 4 -180 200 -160 200 {}
L 4 -180 240 -160 240 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 -282.5 2.5 -277.5 {name=VDDA dir=inout sim_pinnumber=2}
B 5 77.5 -282.5 82.5 -277.5 {name=VDDB dir=inout sim_pinnumber=3}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout sim_pinnumber=4}
B 5 -182.5 -222.5 -177.5 -217.5 {name=IREF dir=in sim_pinnumber=5}
B 5 -182.5 -162.5 -177.5 -157.5 {name=INP_A dir=in sim_pinnumber=6}
B 5 -182.5 -122.5 -177.5 -117.5 {name=INN_A dir=in sim_pinnumber=7}
B 5 -182.5 -62.5 -177.5 -57.5 {name=INP_B dir=in sim_pinnumber=8}
B 5 -182.5 -22.5 -177.5 -17.5 {name=INN_B dir=in sim_pinnumber=9}
B 5 177.5 -162.5 182.5 -157.5 {name=OUTP_A dir=out sim_pinnumber=10}
B 5 177.5 -122.5 182.5 -117.5 {name=OUTN_A dir=out sim_pinnumber=11}
B 5 177.5 -62.5 182.5 -57.5 {name=OUTP_B dir=out sim_pinnumber=12}
B 5 177.5 -22.5 182.5 -17.5 {name=OUTN_B dir=out sim_pinnumber=13}
B 5 -182.5 37.5 -177.5 42.5 {name=EN_A0 dir=in sim_pinnumber=14}
B 5 -182.5 77.5 -177.5 82.5 {name=EN_A1 dir=in sim_pinnumber=15}
B 5 -182.5 117.5 -177.5 122.5 {name=EN_A2 dir=in sim_pinnumber=16}
B 5 -182.5 157.5 -177.5 162.5 {name=EN_B0 dir=in sim_pinnumber=17}
B 5 -182.5 197.5 -177.5 202.5 {name=EN_B1 dir=in sim_pinnumber=18}
B 5 -182.5 237.5 -177.5 242.5 {name=EN_B2 dir=in sim_pinnumber=19}
T {VDD} -92 -255 0 0 0.2 0.2 {}
T {VDDA} -12 -255 0 0 0.2 0.2 {}
T {VDDB} 68 -255 0 0 0.2 0.2 {}
T {VSS} -10 238 0 0 0.2 0.2 {}
T {IREF} -155 -226 0 0 0.2 0.2 {}
T {INP_A} -155 -166 0 0 0.2 0.2 {}
T {INN_A} -155 -126 0 0 0.2 0.2 {}
T {INP_B} -155 -66 0 0 0.2 0.2 {}
T {INN_B} -155 -26 0 0 0.2 0.2 {}
T {OUTP_A} 155 -166 0 1 0.2 0.2 {}
T {OUTN_A} 155 -126 0 1 0.2 0.2 {}
T {OUTP_B} 155 -66 0 1 0.2 0.2 {}
T {OUTN_B} 155 -26 0 1 0.2 0.2 {}
T {EN_A0} -155 34 0 0 0.2 0.2 {}
T {EN_A1} -155 74 0 0 0.2 0.2 {}
T {EN_A2} -155 114 0 0 0.2 0.2 {}
T {EN_B0} -155 154 0 0 0.2 0.2 {}
T {EN_B1} -155 194 0 0 0.2 0.2 {}
T {EN_B2} -155 234 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.4 0.4 {}
T {@name} 165 -285 0 0 0.3 0.3 {}
