* Channel bench sources

* Supplies and references, each through its own source impedance
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_src 0 1.4
rrefp refp_src vrefp 10
vrefn refn_src 0 0.2
rrefn refn_src vrefn 10
vcmsrc cm_src 0 {vcm}
rcm cm_src vcm 10
vcmisrc cmi_src 0 0.5
rcmi cmi_src vcmi 10

* Bias current from its own supply, so VDD carries the channel alone
vbiassrc bias_src 0 {vdd}
ibias bias_src ibias 10u

* Output load
cloadp outp 0 2p
cloadn outn 0 2p
