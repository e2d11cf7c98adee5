<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Space beside wide lines on Metal1 to Metal5 and TopMetal2</description>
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
# layer, datatype, name, then rules of width above, parallel run above, least space (um)
metals = [
  [8, 0, "Metal1", [[0.3, 1.0, 0.22], [10.0, 10.0, 0.6]]],
  [10, 0, "Metal2", [[0.39, 1.0, 0.24], [10.0, 10.0, 0.6]]],
  [30, 0, "Metal3", [[0.39, 1.0, 0.24], [10.0, 10.0, 0.6]]],
  [50, 0, "Metal4", [[0.39, 1.0, 0.24], [10.0, 10.0, 0.6]]],
  [67, 0, "Metal5", [[0.39, 1.0, 0.24], [10.0, 10.0, 0.6]]],
  [134, 0, "TopMetal2", [[5.0, 50.0, 5.0]]]
]

# a missing or unreadable layout must fail, never count as clean
raise "wide metal: no input given (-rd input=GDS)" unless $input
raise "wide metal: cannot read #{$input}" unless File.file?($input) and File.readable?($input)
source($input)
report("Space beside wide lines", File.expand_path($report)) if $report
threads(1)
verbose(false)

# Opening a line by half the width leaves only its parts wider than that width.
# Every gap under the space over a longer run is found first, and kept where it
# touches a wide part: a two-layer separation against the wide parts finds
# nothing here, because those parts overlap the metal that they came from.
count = 0
metals.each do |layer, datatype, name, rules|
  metal = input(layer, datatype).merged
  rules.each do |width, run, space|
    half = width / 2.0
    wide = metal.sized(-half.um).sized(half.um).and(metal)
    gaps = metal.space(space.um, projection, projection_limits(run.um + 0.001.um, nil))
    found = gaps.polygons.interacting(wide)
    number = found.count
    count += number
    log("#{name}: #{number} spaces under #{space} um beside lines wider than #{width} um over runs above #{run} um")
    found.output("#{name} space #{space}", "#{name}: space under #{space} um beside a line wider than #{width} um, parallel run above #{run} um") if $report
  end
end

puts "violations = #{count}"
 </text>
</klayout-macro>
