* thresholds: each threshold searched from the DC point at each trial input
.param fs=80e6
.include benches/quantizer_bench.spice
.include benches/measure/threshold_guides.inc
.include benches/measure/threshold_bench.inc
.end
