<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>LU.b: N+ active outside an n-well within 20 um of a substrate tie</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
reach_um = 20.0

# a missing or unreadable layout must fail, never count as clean
raise "LU.b: no input given (-rd input=GDS)" unless $input
raise "LU.b: cannot read #{$input}" unless File.file?($input) and File.readable?($input)
source($input)
report("LU.b: N+ active outside an n-well within #{reach_um} um of a substrate tie", File.expand_path($report)) if $report
threads(1)
verbose(false)

activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)

outside = activ.not(nwell)
ties = outside.and(psd)
nplus = outside.not(psd)

# reach of the ties: a 64-sided polygon inscribed in a 20 um circle, so that the check errs toward a violation
dbu = source.layout.dbu
radius = reach_um / dbu
disk = RBA::Polygon::new((0...64).collect { |i| RBA::Point::new((radius * Math.cos(i * Math::PI / 32)).round, (radius * Math.sin(i * Math::PI / 32)).round) })
reach = ties.data.minkowski_sum(disk).merged
far = DRC::DRCLayer::new(self, nplus.data - reach)

count = far.data.merged.count
far.output("LU.b", "N+ active outside an n-well more than #{reach_um} um from a substrate tie") if $report
puts "violations = #{count}"
 </text>
</klayout-macro>
