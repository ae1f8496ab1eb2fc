// Typical corner figures of the model bench, as it printed them in the sign-off run of awasub.toml on
// commit ad1c1ad (2026-12-21), the defaults of the model and of its testbenches

`define AWASUB_TRACK_DC   1.0
`define AWASUB_TRACK_POLE 7.738e9
`define AWASUB_K_SHARE    0.8468
`define AWASUB_A1         -5.668
`define AWASUB_A3         124.0
`define AWASUB_ALPHA      0.8046
`define AWASUB_TRIM_STEP  8.993e-3
