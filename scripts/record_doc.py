"""A record document of sections, one per make target: rewriting one section keeps the others as they stand."""
import os


def write_sections(path, target, lines, intro, sections):
    found = {}
    if os.path.isfile(path):
        with open(path) as handle:
            current, name = [], None
            for line in handle.read().splitlines():
                if line.startswith("## "):
                    if name:
                        found[name] = current
                    name, current = line[3:].strip(), [line]
                elif name:
                    current.append(line)
            if name:
                found[name] = current
    found[target] = lines
    text = list(intro)
    for name in sections:
        body = found.get(name, [f"## {name}", "", "Not run yet."])
        while body and not body[-1].strip():
            body = body[:-1]
        text += [""] + body
    with open(path + ".partial", "w") as handle:
        handle.write("\n".join(text) + "\n")
    os.replace(path + ".partial", path)
