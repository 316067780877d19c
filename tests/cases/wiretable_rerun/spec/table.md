| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulator noise | at most 10 | 9 | nV/rtHz | ss_hot | 9 | 9 | met |
| integrated jitter | at most 5 |  | ps rms |  |  |  | not measured |
| supply power | at most 13 | 7 | mW | ss_hot | 7 | 7 | met |
