| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Eye height at the receiver pad, neighbours switching (schematic) | at least 60 | 79.32 | mV | ss | 79.32 | 79.32 | met on the schematic |
| Eye-height loss, neighbours switching against quiet (schematic) | at most 30 | 6.0862 | mV | ss | -1.9894 | 6.0862 | met on the schematic |
| Eye width with every wire load doubled (schematic) | at least 0.45 | 0.828 | UI | ss cwire=3e-16 | 0.828 | 0.828 | met on the schematic (stretch) |
| Slicer offset before trim, worst of the fixed-seed mismatch run (schematic) | no limit | 18.698 | mV | tt | 18.698 | 19.891 | measured on the schematic (stretch) |
| Training of 16 lanes, offset and deskew, by the logic on the model | at most 50 | 11.342 | us | tt | 9.389 | 11.342 | met on the schematic |
| Failed checks in the logic's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the logic after the stock flow, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| VOH of the driver set by its bias, 170 mV within 10 % (schematic) | at least 153, at most 187 | 161.1 | mV | ss | 161.1 | 177.83 | met on the schematic |
| Earliest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes (schematic) | at least 10 | 16.85 | ps | ff | 16.85 | 29.99 | met on the schematic |
| Latest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes (schematic) | at most 45 | 38.59 | ps | ss | 20.98 | 38.59 | met on the schematic |
| Latest change of d0..d15 after clk1g rises at which the serializer keeps every bit in its window (schematic) | at least 300 | 375 | ps | tt | 375 | 450 | met on the schematic |
| Earliest change of d0..d15 after clk1g rises at which the serializer keeps the word before in its window (schematic) | at most 20 | 10 | ps | ff | -10 | 10 | met on the schematic |
| Worst setup slack of the logic from rx_data, launched at the latest rxd change, after the stock flow, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic from rx_data, launched at the earliest rxd change, after the stock flow, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the logic to tx_data, settled before the serializer's window closes, after the stock flow, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the logic to tx_data, held until the serializer has taken the word before, after the stock flow, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
