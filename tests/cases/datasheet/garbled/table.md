| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SLEEP release to READY | at most 30 | 19.99 | ns | ss | 12.35 | 19.99 | met on the extracted layout |
| sleep time at which the wake energy is repaid, from the model | at most 100 | 180.5 | us | tt temp=100 | 180.5 | 180.5 | missed (stretch) |
| regulated rail less the worst DRV | at least 100 | 207.4 | mV | ff temp=100 sample 1 | 207.4 | 263.6 | met on the schematic |
