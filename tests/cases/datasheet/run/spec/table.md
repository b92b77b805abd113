| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| eye height at the slicer input | at least 120 | 438.8 | mV | ss | 438.8 | 720.9 | met on the schematic |
| timing margin at an estimated 1e-15 rate (model) | at least 0.25 | 0.2 | UI | ss | 0.2 | 0.6006 | missed on the schematic |
| locked dither ratio (model) | at most 0.7 | 1.007 | ratio | tt | 0.5 | 1.007 | missed on the schematic (stretch) |
| energy at typical | at most 0.8 | 0.2258 | pJ/bit | tt | 0.2258 | 0.2258 | met on the schematic |
| lock of the RTL loop around the model | at most 2000 | 107 | word clocks | tt | 107 | 107 | met |
| worst setup slack at the slow corner | at least 0 |  | ps |  |  |  | not measured |
| detailed-route violations | at most 0 |  | violations |  |  |  | not measured |
| sampling instant against the eye centre \| worse slicer | at least -0.094, at most 0.094 | 0.05626 | UI | ss | -0.05314 | 0.05626 | met on the schematic |
