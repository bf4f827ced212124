# the double rows are set aside while pdngen runs and put back by rows_after_pdn.tcl, since pdngen
# lays its met1 followpins on the edges of every row and would put VPWR on a double row's top VGND rail
set block [ord::get_db_block]
set ::double_rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] eq "ubslack_double" } {
    lappend ::double_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] \
      [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
puts "set aside [llength $::double_rows] double rows for pdngen"
