* largest magnitude over the phase of a quantity sampled at four phases a quarter period apart,
* phases_values, taken as its mean plus a first harmonic through the four samples; never less
* than the largest sample
.control
if length(phases_values) ne 4
  echo "Error: four samples a quarter period apart are needed"
  unlet phases_values
end
let phases_mean = mean(phases_values)
let phases_sine = (phases_values[0] - phases_values[2])/2
let phases_cosine = (phases_values[1] - phases_values[3])/2
let phases_amplitude = sqrt(phases_sine*phases_sine + phases_cosine*phases_cosine)
let phases_worst = abs(phases_mean) + phases_amplitude
let phases_sampled = vecmax(abs(phases_values))
if phases_sampled > phases_worst
  let phases_worst = phases_sampled
end
.endc
