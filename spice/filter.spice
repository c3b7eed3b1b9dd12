* Alcyra Bessel biquad with OTA2 and OTA3

.subckt filter V1P V1N VCM VCMI IB2 IB3 P1 P1B P1D P1DB P2 P2B P2D P2DB CH CHB OUTP OUTN VDD VSS
xbiquad V1P V1N vg2p vg2n v2p v2n vg3p vg3n v3p v3n OUTP OUTN VCM VCMI P1 P1B P1D P1DB P2 P2D P2DB VDD VSS biquad
* OTA2 holds in p1, OTA3 in p2
xota2 vg2n vg2p v2p v2n VCM IB2 P1 P1B P2 P2B CH CHB VDD VSS ota2
xota3 vg3n vg3p v3p v3n VCM IB3 P2 P2B P1 P1B VDD VSS ota3
.ends filter
