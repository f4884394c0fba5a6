| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMRR at 50 Hz, worst of a fixed-seed mismatch run, input network as schematic | at least 50 | 76.424 | dB | ss_bcs sample 2 | 76.424 | 87.644 | met on the schematic |
| Power-down supply current | at most 1 | 1.2503 | uA | sf | 0.080749 | 1.2503 | missed on the schematic |
| Midband gain after a sequenced wake, every corner | at least 39, at most 41 | 40.6 | dB | sf | 39.5 | 40.6 | met on the schematic |
| Input-referred noise at typical, stretch goal | at most 4 | 4.6113 | uVrms | ss_bcs | 3.5071 | 4.6113 | missed on the schematic (stretch) |
| CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run | at least 50 | 76.424 | dB | ss_bcs vdd=1.08 sample 2 | 76.424 | 89.671 | met on the schematic |
