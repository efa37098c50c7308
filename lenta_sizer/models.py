"""Model cards and corner parameters of the IHP SG13G2 ngspice models."""

import ast
import operator
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class ModelError(RuntimeError):
    pass


def kit_folder(kit=KIT):
    if kit != KIT:
        raise ModelError(f"the kit {kit!r} is not supported; the tool knows {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    found = Path(root, kit)
    if not found.is_dir():
        raise ModelError(f"{found}: no such kit folder (PDK_ROOT={root})")
    return found


def folder(kit=KIT):
    found = kit_folder(kit) / "libs.tech/ngspice/models"
    if not found.is_dir():
        raise ModelError(f"the ngspice models of {kit} are not found in {found}")
    return found


def _text(name, kit=KIT):
    path = folder(kit) / name
    try:
        return path.read_bytes().decode("latin-1")
    except FileNotFoundError:
        raise ModelError(f"{path}: no such model file") from None


def evaluate(expression, names, where):
    """A card's arithmetic expression, such as '4.81E-17*(Nx*0.25)*vbic_is'."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ModelError(f"{where}: {expression!r} uses {node.id}, which is not given")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ModelError(f"{where}: {expression!r} can't be read")
    try:
        tree = ast.parse(expression.strip().strip("'\""), mode="eval")
    except SyntaxError:
        raise ModelError(f"{where}: {expression!r} can't be read") from None
    return walk(tree.body)


def section_params(library, section, kit=KIT):
    """{name: value} of the .param lines in one .LIB section of a corner file."""
    text = _text(library, kit)
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text)
    if not match:
        raise ModelError(f"{library} has no section {section}")
    found = {}
    for name, expression in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", match.group(1)):
        found[name] = evaluate(expression, found, f"{library} {section}")
    return found


def card(library, subcircuit, names, kit=KIT):
    """The numeric parameters of the first .model inside a subcircuit, with names for its expressions."""
    text = _text(library, kit)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s[^\n]*\n(.*?)^\.model\s+\S+\s+\w+\s*$(.*?)^(?!\+)", text)
    if not match:
        raise ModelError(f"{library} has no .model in subcircuit {subcircuit}")

    # subcircuit defaults, such as selft=1, unless given
    names = dict(names)
    for name, expression in re.findall(r"(\w+)\s*=\s*(\S+)", re.sub(r"(?m)^\s*\.param|^\+", " ", match.group(1).split("\nQ")[0])):
        names.setdefault(name, evaluate(expression, names, f"{library} {subcircuit}.{name}"))
    found = {}
    for name, expression in re.findall(r"(?m)^\+\s*(\w+)\s*=\s*(.+?)\s*$", match.group(2)):
        found[name.lower()] = evaluate(expression, names, f"{library} {subcircuit}.{name}")
    return found


def npn13g2(emitters=1, corner="typ", kit=KIT):
    """VBIC card of one npn13G2 instance with Nx emitters at an HBT corner (typ, bcs, wcs), with its substrate capacitor csub."""
    names = section_params("cornerHBT.lib", f"hbt_{corner}", kit) | {"Nx": emitters, "temper": 27.0, "sw_nqs": 0.0}
    found = card("sg13g2_hbt_mod.lib", "npn13G2", names, kit)
    body = re.search(r"(?ims)^\.subckt\s+npn13G2\s.*?^\.ends", _text("sg13g2_hbt_mod.lib", kit)).group(0)
    substrate = re.search(r"(?im)^Csub\s+\S+\s+\S+\s+C\s*=\s*(.+?)\s*$", body)
    if not substrate:
        raise ModelError("sg13g2_hbt_mod.lib: npn13G2 has no Csub")
    return found | {"csub": evaluate(substrate.group(1), names, "sg13g2_hbt_mod.lib npn13G2.Csub")}


def rppd(corner="typ", kit=KIT):
    """Sheet resistance at a resistor corner and the fixed parameters of the rppd card."""
    text = _text("resistors_mod.lib", kit)
    body = re.search(r"(?ims)^\.subckt\s+rppd\s.*?^\.ends", text)
    if not body:
        raise ModelError("resistors_mod.lib has no subcircuit rppd")
    values = dict(re.findall(r"(?m)^\+\s*(\w+)\s*=\s*([-+\d.eE]+)\s*(?:;.*)?$", body.group(0)))
    keys = ("tc1", "tc2", "tc1rc", "rzspec", "xw")
    for key in keys:
        if key not in values:
            raise ModelError(f"resistors_mod.lib: rppd has no {key}")
    return {"rsh": section_params("cornerRES.lib", f"res_{corner}", kit)["rsh_rppd"]} | {key: float(values[key]) for key in keys}


def cmim(corner="typ", kit=KIT):
    """Capacitance per area of cap_cmim, F/um2."""
    return section_params("cornerCAP.lib", f"cap_{corner}", kit)["cap_carea"]


def mismatch(kit=KIT):
    """One-sigma mismatch parameters of the kit's mismatch libraries."""
    hbt = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([\d.eE+-]+)", _text("sg13g2_hbt_mod_mismatch.lib", kit))
    mos = dict(re.findall(r"(?m)^\.param\s+sg13g2_hv_([np]mos_delvto_mm)\s*=\s*([\d.eE+-]+)", _text("sg13g2_moshv_mismatch.lib", kit)))
    body = re.search(r"(?ims)^\.subckt\s+rppd\s.*?^\.ends", _text("resistors_mod_mismatch.lib", kit))
    resistor = dict(re.findall(r"(?m)^\+\s*(smm_rsh|smm_w|smm_l)\s*=\s*([\d.eE+-]+)", body.group(0))) if body else {}
    if not hbt or set(mos) != {"nmos_delvto_mm", "pmos_delvto_mm"} or set(resistor) != {"smm_rsh", "smm_w", "smm_l"}:
        raise ModelError("the mismatch libraries of the kit do not give the HBT area, MOS threshold and rppd parameters")
    return {"hbt_area": float(hbt.group(1)), "nmos_vt": float(mos["nmos_delvto_mm"]), "pmos_vt": float(mos["pmos_delvto_mm"]),
            "rppd_rsh": float(resistor["smm_rsh"]) / 100, "rppd_w": float(resistor["smm_w"]), "rppd_l": float(resistor["smm_l"])}
