include = "signoff/caylo.limits.toml"

[[spec]]
name = "voh_every_corner"
about = "VOH of the driver set by its bias, 170 mV within 10 % (schematic)"
figure = "tx_bias.voh_mv"
min = 153
max = 187
unit = "mV"

[[spec]]
name = "rx_data_launch_earliest"
about = "Earliest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes (schematic)"
figure = "lane.rxd_earliest_ps"
min = 10
unit = "ps"

[[spec]]
name = "rx_data_launch_latest"
about = "Latest change of rxd after clk1g_rx rises, in the transistor lane on trained and re-centred codes (schematic)"
figure = "lane.rxd_latest_ps"
max = 45
unit = "ps"

[[spec]]
name = "tx_data_settle"
about = "Latest change of d0..d15 after clk1g rises at which the serializer keeps every bit in its window (schematic)"
figure = "word_window.settled_ps"
min = 300
unit = "ps"

[[spec]]
name = "tx_data_hold"
about = "Earliest change of d0..d15 after clk1g rises at which the serializer keeps the word before in its window (schematic)"
figure = "word_window.held_ps"
max = 20
unit = "ps"

[[spec]]
name = "flow_rx_data_setup_slack"
about = "Worst setup slack of the logic from rx_data, launched at the latest rxd change, after the stock flow, slow and fast corners, 5 % derate"
figure = "flow.rx_data_setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own slow and fast corners"

[[spec]]
name = "flow_rx_data_hold_slack"
about = "Worst hold slack of the logic from rx_data, launched at the earliest rxd change, after the stock flow, slow and fast corners, 5 % derate"
figure = "flow.rx_data_hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own slow and fast corners"

[[spec]]
name = "flow_tx_data_setup_slack"
about = "Worst setup slack of the logic to tx_data, settled before the serializer's window closes, after the stock flow, slow and fast corners, 5 % derate"
figure = "flow.tx_data_setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own slow and fast corners"

[[spec]]
name = "flow_tx_data_hold_slack"
about = "Worst hold slack of the logic to tx_data, held until the serializer has taken the word before, after the stock flow, slow and fast corners, 5 % derate"
figure = "flow.tx_data_hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own slow and fast corners"
