[aware.toggle_ps]
tt = 277.0
ss_85 = 427.0
ff_m40 = 186.0

[aware.clk_ps]
tt = 900.0
ss_85 = 1500.0
ff_m40 = 770.0

[aware.dead_ns]
tt = 7.0
ss_85 = 9.0
ff_m40 = 5.0

[aware.nonlinearity_pct]
tt = 2.6
ss_85 = 2.9
ff_m40 = 2.5
