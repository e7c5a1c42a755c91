import klayout.db as kdb


class PcellError(Exception):
    pass


def new_layout(kit):
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.technology
    return layout


def place(layout, kit, name, **parameters):
    """A variant of one of the kit's PCells. Values go in as strings, as the kit's PCells expect."""
    if kdb.Library.library_by_name(kit.library, kit.technology) is None:
        raise PcellError(f"PCell library {kit.library} is not loaded: run under klayout -zz with "
                         f"KLAYOUT_PATH={kit.klayout_path}")
    values = {key: str(value) for key, value in parameters.items()}
    cell = layout.create_cell(name, kit.library, values)
    if cell is None:
        raise PcellError(f"{kit.library} has no PCell {name}")
    return cell
