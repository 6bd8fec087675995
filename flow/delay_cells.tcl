# edge_delay cells

# Keep the resizer off these cells, because their delay sets where up and dn are sampled. The tree
# builder must reconnect their inputs, so the hold is lifted during clock tree synthesis alone.
set delay_cells [get_cells {ref_delay.first ref_delay.second tap_delay.first tap_delay.second}]
