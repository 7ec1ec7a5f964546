* largest distance of the values in distance_values from distance_reference, and its index
.control
if length(distance_values) < 1
  echo "Error: no values to compare"
  unlet distance_values
end
let distance_each = abs(distance_values - distance_reference)
let distance_max = vecmax(distance_each)
let distance_at = vecmax((distance_each ge distance_max)*vector(length(distance_each)))
.endc
