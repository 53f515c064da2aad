# a test case of the swept request-skew run's file that the mutex datasheet reads, in the form
# that python -m plmuller.study.mutex --kit writes, with mutex_1's figures of that run at 9e75f9a
command = "python -m plmuller.study.mutex --kit"
commit = "9e75f9a96c14"
grant_loads_ff = {}

[[corner]]
name = "typ_1p20V_25C"
step_ps = 2
balance_fs = 3734.16
tau_sweep_ps = 70.66
tau_second_ps = 72.40
agree = true
points = 15
residual_ps = 1.89
intercept_ps = 510.92

[[corner]]
name = "slow_1p08V_125C"
step_ps = 2
balance_fs = 6251.86
tau_sweep_ps = 136.24
tau_second_ps = 139.66
agree = true
points = 12
residual_ps = 2.61
intercept_ps = 971.75

[[corner]]
name = "fast_1p32V_m40C"
step_ps = 2
balance_fs = 2621.49
tau_sweep_ps = 38.73
tau_second_ps = 39.42
agree = true
points = 17
residual_ps = 0.82
intercept_ps = 291.38
