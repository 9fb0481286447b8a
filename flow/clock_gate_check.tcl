# The free clock must reach exactly one cell, on the A pin of an AND2, so that
# nothing but the gate's input stack toggles in power-down.
proc check_clock_gate {} {
  set net [[ord::get_db_block] findNet clk]
  if { $net == "NULL" } {
    error "clock gate: no net clk"
  }
  set loads [$net getITerms]
  if { [llength $loads] != 1 } {
    set names [lmap iterm $loads { $iterm getName }]
    error "clock gate: clk reaches [llength $loads] pins ($names), not one"
  }
  set iterm [lindex $loads 0]
  set master [[$iterm getInst] getMaster]
  if { ![string match sg13g2_and2_* [$master getName]] || [[$iterm getMTerm] getName] != "A" } {
    error "clock gate: clk reaches [$master getName] pin [[$iterm getMTerm] getName], not the A pin of an AND2"
  }
  puts "clock gate: clk reaches [[$iterm getInst] getName] ([$master getName]) pin A only"
}

check_clock_gate
