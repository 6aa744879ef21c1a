* Log the bitstream of every conversion for the decoder: decision k of a conversion is the latch output just before
* the rising clock edge 500 ns * k after the integrator reset falls. Expects the vector inputs (volts, one per
* conversion, in order) and decisions (N).
let threshold = vecmax(v(vdd)) / 2
let conversion = 1
while conversion <= length(inputs)
  let released = -1
  meas tran released when v(xmacro.rst)=$&threshold fall=$&conversion
  if released < 0
    echo "magrest conversion $&conversion was never started"
  end
  let volts = inputs[conversion - 1]
  echo "magrest conversion $&conversion input $&volts"
  let k = 1
  while k <= decisions
    let sample_time = released + 500n * k - 10n
    meas tran latch find v(xmacro.q) at=$&sample_time
    let decision = latch gt threshold
    echo "magrest decision $&conversion $&k $&decision"
    let k = k + 1
  end
  let conversion = conversion + 1
end
