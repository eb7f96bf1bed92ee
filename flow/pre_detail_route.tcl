# Diodes from the post-route antenna repair have no access points, and detailed routing runs with
# -no_pin_access, so the repair's reroute would stop at their pins (DRT-0218). Access points are
# therefore found again after a repair that inserted any.
rename repair_antennas stock_repair_antennas
proc repair_antennas {args} {
  set repaired [stock_repair_antennas {*}$args]
  if {$repaired} {
    pin_access -min_access_points 1
  }
  return $repaired
}
