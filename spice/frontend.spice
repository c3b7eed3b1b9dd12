* Alcyra front end: DAC, unit array and first integrator

.subckt frontend BIT VREFP VREFN VCMI VCM IB1 P1 P1B P1D P1DB P2 P2B P2D P2DB CH CHB V1P V1N VDD VSS
xdac BIT VREFP VREFN VCMI vgp vgn dp_a dp_b dn_a dn_b P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS dac
xarray dp_a dp_b dn_a dn_b mp_a mp_b mn_a mn_b VSS dac_array
xint vgp vgn V1P V1N mp_a mp_b mn_a mn_b VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS integrator

* OTA1 inverts from vgp to V1P and holds in p1
xota1 vgn vgp V1P V1N VCM IB1 P1 P1B P2 P2B CH CHB VDD VSS ota1
.ends frontend
