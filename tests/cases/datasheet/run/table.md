| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SLEEP release to READY | at most 30 | 19.99 | ns | ss | 12.35 | 19.99 | met on the extracted layout |
| sleep time at which the wake energy is repaid, from the model | at most 100 | 180.5 | us | tt temp=100 | 180.5 | 180.5 | missed (stretch) |
