* a staircase of steps staircase_values, run in rising order, whose window k held
* staircase_edges[k] edges: the largest step below the first that fired, or zero when the
* first fired
.control
if length(staircase_edges) < length(staircase_values)
  echo "Error: fewer windows than steps"
  unlet staircase_values
end
let staircase_n = length(staircase_values)
if staircase_n > 1
  if vecmin(staircase_values[1,staircase_n-1] - staircase_values[0,staircase_n-2]) <= 0
    echo "Error: the steps do not rise"
    unlet staircase_values
  end
end
let staircase_largest = staircase_values[staircase_n-1]
let staircase_k = staircase_n - 1
while staircase_k >= 0
  if staircase_edges[staircase_k] > 0.5
    let staircase_largest = 0
    if staircase_k > 0
      let staircase_largest = staircase_values[staircase_k-1]
    end
  end
  let staircase_k = staircase_k - 1
end
.endc
