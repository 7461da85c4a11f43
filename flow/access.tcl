# Global routing calls pin_access with no way to pass options, so the command is wrapped.
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access {*}$args -min_access_points 1
}
