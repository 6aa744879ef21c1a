Magrest DC error at N = 64: zero, -0.3, +0.15 and +0.3 V, tight reference options
.include macro.inc
.include tight.inc
.include dc.inc
.end
