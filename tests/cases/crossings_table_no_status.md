| Row | Limit | Worst | Unit | Where | Least | Greatest |
|---|---|---|---|---|---|---|
| CMRR at 50 Hz, worst of a fixed-seed mismatch run, input network as schematic | at least 50 | 80.846 | dB | sf sample 3 | 80.846 | 87.644 |
| Power-down supply current | at most 1 | 1.2503 | uA | sf | 0.080749 | 1.2503 |
| Midband gain after a sequenced wake, every corner | at least 39, at most 41 | 40.6 | dB | sf | 39.5 | 40.6 |
| Input-referred noise at typical, stretch goal | at most 4 | 3.5071 | uVrms | sf | 3.5071 | 3.5071 |
| X+ less VCM at the operating point, the pseudo-resistor's DC drop | at most 20 | 0.72042 | mV | sf | 0.72042 | 0.72042 |
| CMRR at 50 Hz at ff, 1.08 V, 70 C, worst of a fixed-seed mismatch run | at least 50 | 81.283 | dB | sf vdd=1.08 sample 1 | 81.283 | 89.671 |
