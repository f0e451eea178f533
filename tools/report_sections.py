"""Replaces one section of a Markdown report, under its heading, or appends it."""


def write_section(path, heading, lines):
    text = path.read_text().rstrip("\n").split("\n")
    if heading in text:
        start = text.index(heading)
        end = next((k for k in range(start + 1, len(text)) if text[k].startswith("## ")), len(text))
        text = text[:start] + lines + ([""] + text[end:] if end < len(text) else [])
    else:
        text += [""] + lines
    path.write_text("\n".join(text) + "\n")
