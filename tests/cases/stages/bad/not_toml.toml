# an inline table left open
[[case]]
name = "bad_not_toml"
net = { kind = "none"
