# After global route's own antenna repair: diodes also where a net's ratio comes within the margin of its limit.
# The detailed routes run longer than the global ones: without the margin global route left 0 violations and the
# routed nets then needed 17 and 3 diodes, each round a full incremental detailed route with its own pin access; with
# 20 % the routed 11 000-cell logic still needed 12 (10 of detailed route's 43 CPU-minutes).
repair_antennas -ratio_margin $::env(GRT_ANTENNA_MARGIN_PCT) -iterations 5
check_placement -verbose
