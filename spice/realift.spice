* realift top level
.subckt realift VIN VOUT VSS TRIM0 TRIM1 TRIM2
xcore VIN VOUT VSS vb vcon hold rst_n tapa tapb core
xdivider VIN VOUT VSS vb ph_r ph_c vdiv TRIM0 TRIM1 TRIM2 divider
xcomparator VOUT VSS vdiv VIN clk decp decn comparator
xctrl VIN vb VSS tapa tapb decp decn floor rst_n ph_r ph_c clk up dn slew hold ctrl
xpump vb VSS vcon up dn slew rst_n floor pump
xpor vb VSS rst_n vcon por

* WIRE LOAD
cwvcon vcon VSS 20f
cwvdiv vdiv VSS 2f
cwclk clk VSS 5f
cwdecp decp VSS 3f
cwdecn decn VSS 3f
cwph_r ph_r VSS 10f
cwph_c ph_c VSS 10f
cwup up VSS 5f
cwdn dn VSS 5f
cwslew slew VSS 5f
cwhold hold VSS 5f
cwfloor floor VSS 3f
cwrst_n rst_n VSS 10f
.ends realift
