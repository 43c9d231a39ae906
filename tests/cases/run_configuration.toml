include = "run_limits.toml"

[[bench]]
name = "p1db"
deck = "benches/p1db.sp"
post = "python3 benches/p1db_post.py --f0 10e9 --settle-share 0.6"

[[spec]]
name = "delta"
figure = "testmode.delta_min_mv"
min = 5
unit = "mV"
