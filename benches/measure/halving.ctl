* one step of a search by halving: halving_value was run and halving_fired says whether it
* fired; halving_low is the largest value known not to fire and halving_high the smallest
* known to fire, and halving_value becomes the next value to run
.control
let halving_inside = (halving_value ge halving_low)*(halving_value le halving_high)
if halving_inside
  if halving_fired
    let halving_high = halving_value
  else
    let halving_low = halving_value
  end
  let halving_value = (halving_low + halving_high)/2
else
  echo "Error: the value run lies outside the search's interval"
  unlet halving_low
  unlet halving_high
  unlet halving_value
end
.endc
