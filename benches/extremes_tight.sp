Magrest conversions near full scale at N = 64: zero, +0.395 and -0.395 V, tight reference options
.include macro.inc
.include tight.inc
.include extremes.inc
.end
