rtl/cal_sar.sv
model/charge_amplifier.sv
model/shaper.sv
model/replica.sv
model/comparator.sv
model/heightshaper.sv
