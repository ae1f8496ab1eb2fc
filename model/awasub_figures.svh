// Typical corner figures of the model bench, as it printed them in the sign-off run of awasub.toml on
// commit 9475985 (2026-12-21), the defaults of the model and of its testbenches

`define AWASUB_TRACK_DC   1.0
`define AWASUB_TRACK_POLE 7.681e9
`define AWASUB_K_SHARE    0.8460
`define AWASUB_A1         -5.672
`define AWASUB_A3         123.9
`define AWASUB_ALPHA      0.7920
`define AWASUB_TRIM_STEP  8.998e-3
