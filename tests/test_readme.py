import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"


def blocks(kind, text):
    return re.findall(rf"^```{kind}\n(.*?)^```$", text, re.M | re.S)


def readme_example():
    """The README's one Python example and the output it shows."""
    text = (ROOT / "README.md").read_text()
    code, shown = blocks("python", text), blocks("text", text)
    assert len(code) == 1, f"the README holds {len(code)} Python examples, not one"
    assert len(shown) == 1, f"the README shows {len(shown)} outputs, not one"
    return code[0], shown[0]


def test_readme_example_runs_in_another_folder(tmp_path):
    code, shown = readme_example()
    assert PYTHON.is_file(), f"no {PYTHON}: run make first"
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([str(PYTHON), "-c", code], cwd=tmp_path, env=env, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout == shown

    name = shown.split()[0]
    for folder, suffix in (("spice", "spice"), ("gds", "gds"), ("lef", "lef"), ("rings", "json")):
        assert (tmp_path / "out" / folder / f"{name}.{suffix}").stat().st_size > 0
    assert (tmp_path / "out" / f"{name}.png").read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("text, count", [
    ("```python\nprint(1)\n```\n", 1),
    ("```python\nprint(1)\n```\n\n```python\nprint(2)\n```\n", 2),
    ("    print(1)\n", 0),
])
def test_examples_are_counted(text, count):
    assert len(blocks("python", text)) == count
