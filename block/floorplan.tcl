# VDDH COLUMN
# Every two-row cell is placed here, before global placement, on a row pair whose middle rail is VDD, one
# above the other, with its VDDH track on one x so that one Metal4 stripe reaches them all. The placer only
# sees them as fixed obstacles.
set block [ord::get_db_block]
set core [$block getCoreArea]
set track_x [expr {[$core xMin] + 92 * 480}]
set row_pair [expr {2 * 3780}]
set next_y [$core yMin]

proc vddh_track { master } {
  foreach mpin [[$master findMTerm VDDH] getMPins] {
    foreach box [$mpin getGeometry] {
      if { [[$box getTechLayer] getName] == "Metal2" } {
        return [expr {([$box xMin] + [$box xMax]) / 2}]
      }
    }
  }
  error "[$master getName]: no Metal2 VDDH pin"
}

foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
  set master [$inst getMaster]
  if { [$master findMTerm VDDH] == "NULL" } {
    continue
  }
  if { [$master getHeight] != $row_pair } {
    error "[$inst getName]: a VDDH cell must be two rows tall"
  }
  set offset [vddh_track $master]
  if { $offset % 480 != 0 } {
    error "[$master getName]: VDDH track at $offset is off the site grid"
  }
  $inst setOrient R0
  $inst setLocation [expr {$track_x - $offset}] $next_y
  $inst setPlacementStatus LOCKED
  set next_y [expr {$next_y + $row_pair}]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [[$iterm getMTerm] getSigType] == "SIGNAL" && [$iterm isOutputSignal] } {
      $net setDoNotTouch 1
    }
  }
}

# VDDH-LEVEL INPUTS
# Nets read at VDDH must stay as drawn, because no kit buffer may sit on them.
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || ![$iterm isInputSignal] } {
      continue
    }
    if { [[$inst getMaster] getName] == "lsdn_x1" && [[$iterm getMTerm] getName] == "A" } {
      $net setDoNotTouch 1
    }
  }
}
