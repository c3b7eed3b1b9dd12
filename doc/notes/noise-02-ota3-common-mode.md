# OTA3 common mode not settled at ss_hot

At ss_hot the noise bench fails on OTA3: the frozen operating point sits 7.0 mV below the settled transient at both outputs (0.854 V against 0.861 V), above the 5 mV limit. OTA1 and OTA2 pass with 3.4 mV and 1.6 mV.

The settled output common mode of every OTA at ss_hot is 46 to 61 mV above VCM. Within one cycle OTA3's output common mode moves between 0.818 V and 0.881 V, and it still falls by 4 mV in the last 35 ns of its integrating phase. The switched-capacitor CMFB therefore neither reaches VCM nor settles within the phase at this corner, so no DC state matches the sample.

The CMFB of OTA3 needs more gain or a faster common-mode loop at ss_hot, so that its common mode settles within the phase. The noise row has no value at ss_hot until then.
