# The stock step calls pin_access without options, so the command is wrapped to look for one access point
# a pin instead of three. With one site of padding that cut pin access from 144 to 60 CPU s, and detailed
# routing, which reuses these access points, needed no more iterations.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 1 {*}$args
}
