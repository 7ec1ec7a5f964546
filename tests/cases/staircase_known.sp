staircase_known: steps 1 to 6 whose fourth and sixth fired, and steps whose first fired
r1 a 0 1
v1 a 0 0
.control
op
let staircase_values = vector(6) + 1
let staircase_edges = vector(6)*0
let staircase_edges[3] = 1
let staircase_edges[5] = 2
.endc
.include benches/measure/staircase.ctl
.control
let largest_middle = staircase_largest
let staircase_edges = vector(6)*0
let staircase_edges[0] = 1
.endc
.include benches/measure/staircase.ctl
.control
let largest_first = staircase_largest
let staircase_edges = vector(6)*0
.endc
.include benches/measure/staircase.ctl
.control
let largest_none = staircase_largest
echo "largest_middle = $&largest_middle"
echo "largest_first = $&largest_first"
echo "largest_none = $&largest_none"
.endc
.end
