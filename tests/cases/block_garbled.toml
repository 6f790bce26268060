kit = "sky130A"
name = "block_garbled"
[[part]
name = "pair"
