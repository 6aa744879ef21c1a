* Analog wake time after pd falls at released_at. Each vector of the list is sampled 10 ns before every
* rising clock edge (100 ns + k 500 ns), so the clock's own ripple drops out, and it has settled from the
* last sample that lies more than 1 mV off its sample at final_time. Prints wake_NAME_us and analog_us.
let tolerance = 1m
let analog_us = 0
foreach name bias1 bias2 cm1 cm2 control1 control2
  let level = 0
  meas tran level find {$name} at=$&final_time
  let settled = released_at
  let sample_time = released_at + 90n
  while sample_time < final_time
    meas tran sample find {$name} at=$&sample_time
    if abs(sample - level) > tolerance
      let settled = sample_time
    end
    let sample_time = sample_time + 500n
  end
  let settled_us = (settled - released_at) * 1e6
  echo "wake_{$name}_us = $&settled_us"
  let analog_us = max(analog_us, settled_us)
end
echo "analog_us = $&analog_us"
