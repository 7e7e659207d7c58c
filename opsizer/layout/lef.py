"""LEF abstract of a drawn cell: its pins on their own metal, every other metal an obstruction."""

import klayout.db as db

from .canvas import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1

LEF_METALS = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5", TOPMETAL1: "TopMetal1"}
USES = {"vdd": "POWER", "vss": "GROUND"}


def write_lef(path, canvas, ports, nets, directions):
    name = canvas.top.name
    box = canvas.top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
    for port in ports:
        rect = nets[port].extent
        lines += [f"  PIN {port}", f"    DIRECTION {directions.get(port, 'INOUT')} ;", f"    USE {USES.get(port, 'SIGNAL')} ;",
                  "    PORT", f"      LAYER {LEF_METALS[nets[port].layer]} ;",
                  f"        RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;", "    END", f"  END {port}"]

    # every other metal is an obstruction, shape by shape around the pins on their layers
    lines.append("  OBS")
    pins = {}
    for port in ports:
        pins.setdefault(nets[port].layer, db.Region()).insert(nets[port].extent.to_itype(canvas.layout.dbu))
    for layer, layer_name in LEF_METALS.items():
        region = db.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*layer)))
        if region.is_empty():
            continue
        lines.append(f"    LAYER {layer_name} ;")
        if layer in pins:
            rects = [piece.bbox().to_dtype(canvas.layout.dbu) for piece in (region - pins[layer]).merged().each()]
        else:
            rects = [region.bbox().to_dtype(canvas.layout.dbu)]
        lines += [f"      RECT {rect.left:.3f} {rect.bottom:.3f} {rect.right:.3f} {rect.top:.3f} ;" for rect in rects]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
