| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Failed checks of the self-checking bench closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic bench, calibration failure among them | at least 6 | 24 |  | tt | 24 | 24 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
