crossings_missing: no return ratio was computed
r1 a 0 1
i1 0 a dc 0 ac 1
.control
ac dec 50 1k 1g
.endc
.include benches/measure/crossings.ctl
.control
echo "crossings_count = $&crossings_count"
.endc
.end
