# Worst slack at each corner

# Record each corner in the metrics, because the flow's own figure is only the worst of them
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts "Corner $corner: worst setup slack $setup ns, worst hold slack $hold ns"
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
}
