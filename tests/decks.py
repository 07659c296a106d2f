from pathlib import Path


def assemble(bench, folder, stand_in, prefix, overrides=None, vdd=1.8):
    """A bench with what sign-off supplies put after its title line."""
    title, body = Path(bench).read_text().split("\n", 1)
    lines = [title, f".param vdd={vdd}"]
    if stand_in is not None:
        lines.append(f".include {stand_in}")
    for name, value in (overrides or {}).items():
        lines.append(f".param {prefix}_{name} = {value!r}")
    deck = Path(folder) / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck
