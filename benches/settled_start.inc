* start voltage, settled voltage and frequency slope of the integrator for band $code at this corner
* codes 8 to 11 are the rails bench's points, from the table's own part for them after the bands
* an unknown corner or a missing entry starts at the ceiling and reads -1, which fails the point
let entry = $corner_index * 8 + $code
if $code >= 8
  let entry = rail_entry_base + $corner_index * 4 + $code - 8
end
let vint_start = -1
let vint_settled = -1
let vint_slope = 0
if $corner_index >= 0 & entry < length(vint_table)
  let vint_start = vint_table[entry]
  let vint_settled = vint_settled_table[entry]
  let vint_slope = vint_slope_table[entry]
end
let vint_param = (vint_start + abs(vint_start)) / 2
set vint_start = "$&vint_start"
set vint_settled = "$&vint_settled"
set vint_slope = "$&vint_slope"
alterparam vint0 = $&vint_param
