# Bandgap characterisation

Every row of the specification at every corner, from the full form of the benches, written by `blocks/bandgap/benches/characterise.py` after `signoff run signoff/bandgap.toml -D form=full --only spec --out build/characterise` (`make characterise`) at 9ceb77b. The figures per corner are in `characterisation.csv`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method over -40 to 125 C: (max - min) / (mean * 165 C) | at most 60 | 44.062 | ppm/C | sf_hot | 25.454 | 44.062 | met on the schematic |
| (max - min) of Vref over VDD 1.8 to 3.6 V, divided by 1.8 V | at most 5 | 0.10092 | mV/V | sf_hot | 0.06284 | 0.10092 | met on the schematic |
| all current drawn from VDD at zero load, startup included | at most 40 | 35.981 | uA | fs_cold | 19.475 | 35.981 | met on the schematic |
| (max - min) of Vref over 0 to 1 mA sourced, at VDD = 2.5 V | at most 15 | 0.0031949 | mV/mA | fs_cold vdd=2.5 | 0.0020704 | 0.0031949 | met on the schematic |
| -20 log10(abs(vref/vdd)) at 100 Hz | at least 50 | 52.939 | dB | sf_hot | 52.939 | 60.233 | met on the schematic |
| untrimmed Vref over 40 mismatch samples: 3 sigma within 3 % of the mean | at most 0.01 | 0.0076942 | V/V | tt, sigma/mean of 40 samples | 0.0076942 | 0.0076942 | met on the schematic |
| VDD ramps from 0 to the corner's value in 1 us; time after the ramp until Vref stays within 1 % of the corner's DC operating point (0 if it settles during the ramp; no figure if the run ends outside that band) | at most 100 | 54.851 | us | sf_hot | 18.573 | 54.851 | met on the schematic |
| the same with a 10 ms ramp | at most 100 | 0 | us | tt | 0 | 0 | met on the schematic |
| load 0 to 1 mA to 10 uA with 1 us edges at VDD = 2.5 V; longest time after an edge until Vref stays within 1 % of its value at the end of that step | at most 50 | 21.697 | us | sf_hot vdd=2.5 | 9.8687 | 21.697 | met on the schematic |
| largest peak-to-peak of Vref over the last 20 us of each load step; catches a loop that rings or oscillates | at most 1 | 1.2747e-05 | mV | sf_hot vdd=2.5 | 6.8665e-06 | 1.2747e-05 | met on the schematic |
| the startup_fast ramp with a resistor on VREF that draws 1 mA at the corner's Vref | at most 100 | 76.814 | us | sf_hot | 20.623 | 76.814 | met on the schematic |
| the startup_slow ramp with a resistor on VREF that draws 1 mA at the corner's Vref | at most 100 | 0 | us | tt | 0 | 0 | met on the schematic |
| current still injected by the startup into the core once Vref has settled | at most 0.02 | 7.775e-05 | uA | ff_hot | 4.1162e-09 | 7.775e-05 | met on the schematic |
| the same at 3.6 V and 125 C at every process corner | at most 0.02 | 7.775e-05 | uA | ff_hot temp=125 vdd=3.6 | 1.2311e-05 | 7.775e-05 | met on the schematic |
| the startup_fast ramp with 1 nF on VREF, the top of its permitted range | at most 100 | 57.294 | us | sf_hot cload=1n | 17.943 | 57.294 | met on the schematic |
| the load step with 1 nF on VREF | at most 50 | 36.425 | us | sf_hot cload=1n vdd=2.5 | 13.625 | 36.425 | met on the schematic |
| the load-step tail with 1 nF on VREF | at most 1 | 1.9439e-05 | mV | sf_hot cload=1n vdd=2.5 | 1.0249e-06 | 1.9439e-05 | met on the schematic |
| phase margin of the output loop, opened at the output device's gate, from no load to 1 mA and 0 to 1 nF | at least 45 | 51.159 | deg | ff_hot cload=1n iload=0 vdd=2.5 | 51.159 | 127.73 | met on the schematic |
| phase margin of the core loop, opened at the bank's gates, at zero load | at least 45 | 52.347 | deg | fs_cold | 52.347 | 69.134 | met on the schematic |
| largest error of an output's current over the gate unit's against the unit counts of the values file, the bank alone at its working point | at most 5 | 0.4016 | % | ff_hot | 0.0962 | 0.4016 | met |
| -20 log10(abs(vref/vdd)) at 1 MHz; the paper's sf stage reaches 18 dB | at least 18 | -0.56599 | dB | tt | -0.56599 | -0.56599 | missed on the schematic (stretch) |
| output noise density at 1 kHz with no capacitor on VREF; the paper measures about 300 nV/rtHz | at most 300 | 439.9 | nV/rtHz | tt | 439.9 | 439.9 | missed on the schematic (stretch) |
| output noise density at 100 kHz; the paper's flat band is about 220 nV/rtHz | at most 220 | 220.51 | nV/rtHz | tt | 220.51 | 220.51 | missed on the schematic (stretch) |
