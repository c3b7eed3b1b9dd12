* Alcyra channel

.include frontend.spice
.include filter.spice

.subckt alcyra VDD VSS CLK BIT VREFP VREFN VCM VCMI IBIAS OUTP OUTN
xclkgen CLK p1 p1b p1d p1db p2 p2b p2d p2db ch chb VDD VSS clkgen
xbias IBIAS ib1 ib2 ib3 VSS bias
xfrontend BIT VREFP VREFN VCMI VCM ib1 p1 p1b p1d p1db p2 p2b p2d p2db ch chb v1p v1n VDD VSS frontend
xfilter v1p v1n VCM VCMI ib2 ib3 p1 p1b p1d p1db p2 p2b p2d p2db ch chb OUTP OUTN VDD VSS filter
.ends alcyra
