# Run by tests/test_pcells.py inside `klayout -zz` after kudu_pulse/pcells/register.py:
# instantiate every PCell of the `kudu_pulse` library by name with its defaults and
# write each as a static cell named after the PCell to $out.
import pya

library = pya.Library.library_by_name("kudu_pulse")
assert library is not None, "the kudu_pulse library is not registered"
layout = pya.Layout()
layout.dbu = 0.001
for name in library.layout().pcell_names():
    variant = layout.create_cell(name, "kudu_pulse", {})
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    variant.delete()
    static.name = name
layout.write(out)  # noqa: F821 -- set by klayout -rd out=...
