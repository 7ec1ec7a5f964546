* a train of windows, window k from train_at[k] to train_at[k+1]: the rising edges of
* train_wave through train_level in each (train_expect[k] of them expected), the delay from
* train_at[k] to the first of them, the mean of train_gap over train_before seconds before
* train_at[k], and the least train_gap from the first fall of train_wave in the window (from
* train_at[k] where no edge is expected) to its end
.control
let train_n = length(train_at) - 1
if length(train_expect) < train_n
  echo "Error: train_expect is shorter than the train"
  unlet train_at
end
let train_points = length(train_wave)
let train_above = train_wave gt train_level
let train_rising = (train_above[1,train_points-1] - train_above[0,train_points-2]) gt 0.5
let train_falling = (train_above[0,train_points-2] - train_above[1,train_points-1]) gt 0.5
let train_time = time[1,train_points-1]
let train_all = time
let train_edges = vector(train_n)*0
let train_delay = vector(train_n)*0
let train_idle = vector(train_n)*0
let train_recovery = vector(train_n)*0
let train_errors = 0*length(train_wave)*length(train_at)*length(train_gap)*train_level*train_before

let train_k = 0
while train_k < train_n
  let train_from = train_at[train_k]
  let train_to = train_at[train_k+1]
  let train_inside = (train_time ge train_from)*(train_time lt train_to)
  let train_count = mean(train_rising*train_inside)*(train_points-1)
  let train_edges[train_k] = train_count
  let train_errors = train_errors + (abs(train_count - train_expect[train_k]) gt 0.5)

  * a failed meas keeps the old value, so each figure starts absurd and a miss shows
  let train_one = 1
  if train_count > 0.5
    meas tran train_one trig at=$&train_from targ train_wave val=$&train_level rise=1 td=$&train_from
  end
  let train_delay[train_k] = train_one

  let train_idle_from = train_from - train_before
  let train_mean = -1
  meas tran train_mean avg train_gap from=$&train_idle_from to=$&train_from
  let train_idle[train_k] = train_mean

  * the recovery starts at the first fall, or at the window's start where no edge is expected;
  * an edge that never falls inside the window leaves -1 V
  let train_start = train_from
  if train_expect[train_k] > 0.5
    let train_start = vecmin(train_time + 10*(1 - train_falling*train_inside))
  end
  let train_tail = (train_all ge train_start)*(train_all lt train_to)
  let train_recovery[train_k] = -1
  if vecmax(train_tail) > 0.5
    let train_recovery[train_k] = vecmin(train_gap + 10*(1 - train_tail))
  end
  let train_k = train_k + 1
end
.endc
