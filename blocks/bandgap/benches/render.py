import argparse
import re
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
VALUES = HERE.parent / "analysis/values.toml"
TOKEN = re.compile(r"@(\w+)@")


def fields(variant):
    values = tomllib.loads(VALUES.read_text())
    resistor = values["cells"]["bg_res"]
    table = {"variant": variant, "unit_w": f"{resistor['w_um']:g}", "unit_l": f"{resistor['l_um']:g}",
             "m": f"{values['core']['m']:g}"}
    table.update({name: str(count) for name, count in resistor.items() if name.endswith("_units")})
    return table


def render(text, table):
    def swap(match):
        if match[1] not in table:
            raise KeyError(f"no value for @{match[1]}@")
        return table[match[1]]
    return TOKEN.sub(swap, text)


def main():
    parser = argparse.ArgumentParser(description="bench decks for one variant of the bandgap")
    parser.add_argument("variant")
    parser.add_argument("out")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    table = fields(args.variant)
    for source in sorted([*HERE.glob("*.sp"), *HERE.glob("*.inc")]):
        text = render(source.read_text(), table)
        (out / source.name).write_text(f"{text.splitlines()[0]}\n* rendered by render.py from {source.name}\n"
                                       + "\n".join(text.splitlines()[1:]) + "\n")


if __name__ == "__main__":
    main()
