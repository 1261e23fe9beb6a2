# ----------------------------------------------------------------------------
# site.py                  Site LEF of the double-height rows
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from imsep.layout.canvas import GRID_NM, nm
from imsep.template import Template, TemplateError, load_template


def site_lef(template: Template) -> str:
    for what, value in (("width", template.site_width), ("height", template.height)):
        if nm(value) <= 0 or nm(value) % GRID_NM:
            raise TemplateError(f"site {template.site} {what} {value} um is not a positive grid length")
    if template.site_class not in ("CORE", "PAD"):
        raise TemplateError(f"site {template.site} class {template.site_class!r} is neither CORE nor PAD")
    if template.site_symmetry not in ("X", "Y", "R90", "X Y", ""):
        raise TemplateError(f"site {template.site} symmetry {template.site_symmetry!r} is not a LEF symmetry")

    lines = [
        "# Written by imsep/layout/site.py from spec/template.toml; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {template.site}",
        f"  CLASS {template.site_class} ;",
    ]
    if template.site_symmetry:
        lines.append(f"  SYMMETRY {template.site_symmetry} ;")
    lines += [
        f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;",
        f"END {template.site}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: site.py OUTPUT.lef")
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(site_lef(load_template(height="double")))
