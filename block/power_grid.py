# Power-grid geometry of a routed database, for yokededge.block (the
# specification, sections 2.6 and 7.7). Run inside OpenROAD as
#   openroad -python -exit block/power_grid.py <design.odb> <out.json>
# It writes, in database units: the routing layers in order, every special
# wire of the power and ground nets (layer, shape type, box), every special
# via (net, bottom and top layer, its boxes on each layer, placed), and every
# instance with its master, site, size, orientation, placed box and the shapes
# of its power and ground pins in the master's coordinates (the placing is
# done in yokededge.block). yokededge.block decides from these; nothing is
# decided here. Any error ends the run with a non-zero exit and no output file.
import json
import sys

import odb


def box(b):
    return [b.xMin(), b.yMin(), b.xMax(), b.yMax()]


def via_layers(v):
    """(bottom, top) routing layer names and {layer: [boxes]} of a tech or block via."""
    shapes = {}
    for b in v.getBoxes():
        lay = b.getTechLayer()
        if lay is None:
            raise RuntimeError(f"via {v.getName()}: a box without a layer")
        shapes.setdefault(lay.getName(), []).append(box(b))
    return v.getBottomLayer().getName(), v.getTopLayer().getName(), shapes


def main(odb_path, out_path):
    db = odb.dbDatabase.create()
    if odb.read_db(db, odb_path) is None:
        raise RuntimeError(f"cannot read {odb_path}")
    chip = db.getChip()
    if chip is None or chip.getBlock() is None:
        raise RuntimeError(f"{odb_path}: no block")
    blk = chip.getBlock()
    tech = db.getTech()
    routing = sorted((lay for lay in tech.getLayers() if lay.getType() == "ROUTING"),
                     key=lambda lay: lay.getRoutingLevel())
    core = blk.getCoreArea()
    out = dict(odb=odb_path, dbu=blk.getDbUnitsPerMicron(), core=box(core),
               routing_layers=[lay.getName() for lay in routing],
               wires=[], vias=[], insts=[])
    for net in blk.getNets():
        if net.getSigType() not in ("POWER", "GROUND"):
            continue
        for sw in net.getSWires():
            for sb in sw.getWires():
                if sb.isVia():
                    v = sb.getTechVia() or sb.getBlockVia()
                    if v is None:
                        raise RuntimeError(f"net {net.getName()}: a special via without a via")
                    bottom, top, shapes = via_layers(v)
                    x, y = sb.getViaXY()
                    placed = {k: [[b[0] + x, b[1] + y, b[2] + x, b[3] + y] for b in bs]
                              for k, bs in shapes.items()}
                    out["vias"].append(dict(net=net.getName(), name=v.getName(),
                                            shape=sb.getWireShapeType(), bottom=bottom, top=top,
                                            at=[x, y], shapes=placed))
                else:
                    out["wires"].append(dict(net=net.getName(), layer=sb.getTechLayer().getName(),
                                             shape=sb.getWireShapeType(), box=box(sb)))
    for inst in blk.getInsts():
        m = inst.getMaster()
        site = m.getSite()
        rails = []
        for it in inst.getITerms():
            mt = it.getMTerm()
            if mt.getSigType() not in ("POWER", "GROUND"):
                continue
            net = it.getNet()
            for p in mt.getMPins():
                for b in p.getGeometry():
                    if b.getTechLayer() is None:
                        continue
                    rails.append(dict(pin=mt.getName(), net=net.getName() if net else None,
                                      layer=b.getTechLayer().getName(), box=box(b)))
        out["insts"].append(dict(name=inst.getName(), master=m.getName(),
                                 site=site.getName() if site else None,
                                 size=[m.getWidth(), m.getHeight()],
                                 orient=inst.getOrient(), placed=inst.isPlaced(),
                                 box=box(inst.getBBox()), master_rails=rails))
    with open(out_path, "w") as f:
        json.dump(out, f)
    print(f"power_grid: {len(out['wires'])} wires, {len(out['vias'])} vias, "
          f"{len(out['insts'])} instances written to {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: openroad -python -exit power_grid.py <design.odb> <out.json>", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
