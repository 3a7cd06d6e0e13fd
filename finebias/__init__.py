"""finebias-lna design scripts: noise-parameter extraction, the Nx sweep and the behavioural model."""
