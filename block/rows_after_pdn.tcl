set block [ord::get_db_block]
# rows are created at the head of the block's list, so they go back in reverse to keep their order
foreach row [lreverse $::double_rows] {
  lassign $row name site x y orient direction count spacing
  odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "put back [llength $::double_rows] double rows"
