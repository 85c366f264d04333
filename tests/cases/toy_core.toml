deck = "tests/cases/toy_core.sp"
tran = "tran 1n 10n"
sample_time = 5e-9
