# In-band noise above the limit

The noise bench gives 26.3 µV at tt and 29.7 µV at ff_hot against the 20 µV limit.

| Corner | OTA1 wideband | OTA2 wideband | OTA3 wideband | ota1 | ota2 | ota3 | kT/C | hold | inband |
|---|---|---|---|---|---|---|---|---|---|
| tt | 86.7 µV | 78.5 µV | 94.4 µV | 16.2 µV | 13.9 µV | 8.3 µV | 11.5 µV | 5.7 µV | 26.3 µV |
| ff_hot | 97.9 µV | 87.8 µV | 106.4 µV | 18.3 µV | 15.5 µV | 9.4 µV | 13.5 µV | 6.2 µV | 29.7 µV |

The budget gives OTA1 and OTA2 8 µV each, so their wideband output noise would have to fall to about 43 µV and 45 µV, half of what the present OTAs make. About 35 µV of OTA1's 87 µV lies between 1 and 10 GHz (see the noise bench guide), and the post script multiplies the OTA's output noise by the stage gain where the budget uses the noise at the OTA input (β of 0.85 and 0.84), which raises the ota1 and ota2 terms by about 18 %. Neither accounts for the whole gap.

To close the row, the compensation capacitance of OTA1 and OTA2 must rise toward the budget's 3.5 pF and 4.9 pF, or the closed-loop bandwidth of each OTA must otherwise be limited. The hold term (5.7 µV) and the kT/C term are fixed by the capacitors.
