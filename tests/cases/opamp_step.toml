# the follower's step response, for the test that holds the ac bench's phase margin to its overshoot
include = "signoff/opamp.toml"

[[bench]]
name = "step"
deck = "tests/cases/opamp_step.sp"
