#!/usr/bin/env python3
"""Tests of the finger merge"""
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "layout", "merge_fingers.py")
CASES = os.path.join(HERE, "cases")
EXT = os.path.join(CASES, "merge_duo_ext.txt")
PLACES = os.path.join(CASES, "merge_duo.instances")
SCHEMATIC = os.path.join(CASES, "merge_duo.spice")


def merge(folder, ext=EXT, places=PLACES, schematic=SCHEMATIC):
    output = os.path.join(folder, "duo.spice")
    result = subprocess.run([sys.executable, SCRIPT, ext, places, schematic, output, "--cell", "duo"],
                            capture_output=True, text=True)
    text = open(output).read() if result.returncode == 0 else ""
    return result.returncode, text, result.stderr


def device(text, name):
    found = re.search(rf"^{name} (.*)$", text, re.M)
    if not found:
        return None
    words = found[1].split()
    return words[:5], dict(word.split("=", 1) for word in words[5:])


def check_merge(folder):
    code, text, _ = merge(folder)
    assert code == 0, "the known case must merge"
    assert text.splitlines()[1] == ".subckt duo gate src cg out vss", "ports in the schematic's order"

    # Check the swapped fingers of A and B
    nets, values = device(text, "XA")
    assert nets == ["mid", "gate", "src", "vss", "sg13_lv_nmos"], f"XA nets {nets}"
    assert (values["m"], values["ad"], values["as"], values["pd"], values["ps"]) == ("2", "0.38p", "0.53p", "2.38u", "3.53u")
    assert values["rfmode"] == "1" and values["pre_layout"] == "0"
    nets, values = device(text, "XB")
    assert nets == ["out", "cg", "mid", "vss", "sg13_lv_nmos"], f"XB nets {nets}"
    assert (values["m"], values["ad"], values["as"]) == ("2", "0.53p", "0.38p")
    assert "rfmode" not in values

    # Check the single finger and the wiring
    assert device(text, "XC")[1]["m"] == "1"
    assert re.search(r"^Cw\d+ mid out 8e-15$", text, re.M), "both coupling lines of a pair add up"
    assert re.search(r"^Cw\d+ cg vss 4e-15$", text, re.M), "a node's own capacitance goes to the substrate"


def check_no_instances(folder):
    places = os.path.join(folder, "none.instances")
    open(places, "w").close()
    code, text, _ = merge(folder, places=places)
    assert code == 0
    assert len(re.findall(r"^X", text, re.M)) == 2, "without instances the fingers merge per net"
    assert re.search(r" cg mid vss sg13_lv_nmos .* m=3 ", text), "three parallel cg fingers"


def check_refused(folder):
    cases = {"missing extraction": {"ext": os.path.join(folder, "absent.ext")}}
    text = open(EXT).read()
    for name, changed in {"resistance line": text + 'resist "out" "vss" 10\n',
                          "unlabelled port": text.replace('"cg"', '"a_9_9#"'),
                          "unknown inner net": text.replace('"gate" 52 0 "A.D0"', '"gate" 52 0 "a_77_77#"')}.items():
        path = os.path.join(folder, name.replace(" ", "_") + ".ext")
        open(path, "w").write(changed)
        cases[name] = {"ext": path}
    schematic = os.path.join(folder, "other.spice")
    open(schematic, "w").write(open(SCHEMATIC).read().replace(".subckt duo", ".subckt trio"))
    cases["schematic without the cell"] = {"schematic": schematic}
    for name, arguments in cases.items():
        code, _, error = merge(folder, **arguments)
        assert code != 0, f"{name} must fail"
        assert error.startswith("merge_fingers:"), f"{name}: {error.strip()[:120]}"
        print(f"  refused: {name}")


def main():
    failed = 0
    for test in (check_merge, check_no_instances, check_refused):
        with tempfile.TemporaryDirectory() as folder:
            try:
                test(folder)
                print(f"pass {test.__name__}")
            except AssertionError as error:
                failed += 1
                print(f"FAIL {test.__name__}: {error}")
    print(f"merge_fingers tests: {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
