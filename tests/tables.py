# ==============================================================================
# tables.py  edited copies of the rule table for tests
# ==============================================================================

import re

from tuvex import rules


def edit(text, case):
    """Apply one case of edits.toml to the text of the rule table."""
    if "template" in case:
        key, value = case["template"], case["value"]
        pattern = re.compile(rf"^{re.escape(key)}\s*=.*$", re.M)
        if pattern.search(text):
            return pattern.sub(f"{key} = {value}" if value else "", text)
        return text.rstrip() + f"\n{key} = {value}\n"

    header = f'[rule."{case["rule"]}"]'
    start = text.index(header)
    end = text.find("\n\n", start)
    block = text[start:end]
    key, value = case["key"], case["value"]
    if not key:
        return text[:start] + text[end + 2:]
    pattern = re.compile(rf"^{re.escape(key)}\s*=.*$", re.M)
    if pattern.search(block):
        block = pattern.sub(f"{key} = {value}" if value else "", block)
    else:
        block += f"\n{key} = {value}"
    return text[:start] + block + text[end:]


def edited(tmp_path, case):
    """Write the table with one case applied and return its path."""
    path = tmp_path / "edited.toml"
    path.write_text(edit(rules.DEFAULT_TABLE.read_text(), case))
    return path
