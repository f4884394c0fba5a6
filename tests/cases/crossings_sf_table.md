| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CMRR at 50 Hz, worst of a fixed-seed mismatch run, input network as schematic | at least 50 | 80.846 | dB | sf sample 3 | 80.846 | 87.644 | met on the schematic |
| Power-down supply current | at most 1 | 1.2503 | uA | sf | 0.080749 | 1.2503 | missed on the schematic |
| Midband gain after a sequenced wake, every corner | at least 39, at most 41 | 40.6 | dB | sf | 39.5 | 40.6 | met on the schematic |
| Input-referred noise at typical, stretch goal | at most 4 | 3.5071 | uVrms | sf | 3.5071 | 3.5071 | met on the schematic |
| X+ less VCM at the operating point, the pseudo-resistor's DC drop | at most 20 | 0.72042 | mV | sf | 0.72042 | 0.72042 | met on the schematic |
| CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run | at least 50 | 81.283 | dB | sf vdd=1.08 sample 1 | 81.283 | 89.671 | met on the schematic |
