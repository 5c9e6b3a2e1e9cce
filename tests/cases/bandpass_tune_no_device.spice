* tune_devices without a kit MOS, so the headroom post script must fail
.subckt tune_devices IBIAS VDD VSS
Cnothing VDD VSS 1p
.ends
