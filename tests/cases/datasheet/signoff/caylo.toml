include = "signoff/caylo.limits.toml"

[[spec]]
name = "voh_every_corner"
about = "VOH of the driver set by its bias, 170 mV within 10 % (schematic)"
figure = "tx_bias.voh_mv"
min = 153
max = 187
unit = "mV"
