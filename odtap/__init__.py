"""odtap: measurement and model code of the multiphase delay-locked clock multiplier."""
