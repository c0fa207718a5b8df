# A modified copy of the kit's Liberty header is made from these substitutions at test time
# (the kit's text itself is not committed). Moving the thresholds must move the numbers.
[substitute]
input_threshold_pct_rise = 30.0
input_threshold_pct_fall = 70.0
output_threshold_pct_rise = 70.0
output_threshold_pct_fall = 30.0
slew_lower_threshold_pct_rise = 30.0
slew_upper_threshold_pct_rise = 70.0
slew_lower_threshold_pct_fall = 30.0
slew_upper_threshold_pct_fall = 70.0
