| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMRR at 50 Hz, worst of a fixed-seed mismatch run, input network as schematic | at least 50 | 76.424 | dB | ss_bcs sample 2 | 76.424 | 83.475 | met on the schematic |
| Power-down supply current | at most 1 | 0.089923 | uA | ss_bcs | 0.084614 | 0.089923 | met on the schematic |
| Midband gain after a sequenced wake, every corner | at least 39, at most 41 | 39.987 | dB | ss_bcs | 39.987 | 40.004 | met on the schematic |
| Input-referred noise at typical, stretch goal | at most 4 | 4.6113 | uVrms | ss_bcs | 4.6113 | 4.6113 | missed on the schematic (stretch) |
| X+ less VCM at the operating point, the pseudo-resistor's DC drop | at most 20 |  | mV |  |  |  | not measured |
| CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run | at least 50 | 76.424 | dB | ss_bcs vdd=1.08 sample 2 | 76.424 | 77.795 | met on the schematic |
