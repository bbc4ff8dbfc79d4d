# Passive bench without a supply

The first full run of `signoff/fp_filter.toml` stopped the spec check with "the deck of bench filter_alone never uses {vdd}, which this row or its corners set". The filter has no supply, so the corner VDD cannot reach it, and the corners act only through the rhigh and cap_cmim models and the temperature. The `filter_settle` row now gives that as its `reason`, and the deck stays without `{vdd}`.
