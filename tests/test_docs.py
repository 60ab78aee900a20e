# ==============================================================================
# test_docs.py : every reStructuredText page renders cleanly
# ==============================================================================

import io
from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree, publish_string
from docutils.writers import html5_polyglot

ROOT = Path(__file__).resolve().parents[1]

PAGES = sorted(path for path in ROOT.rglob("*.rst")
               if not {"build", ".git"} & set(path.relative_to(ROOT).parts))

# Plots that a later run writes, with the target that writes them. A page may
# point at them before they exist.
GENERATED = {
    "doc/plots/eye_long_ss_0v665_100c.png": "make lane CORNER=ss_0v665_100c",
    "doc/plots/eye_long_ff_0v735_0c.png":   "make lane CORNER=ff_0v735_0c",
    "doc/plots/logic_layout.png":           "the logic's flow",
}

SETTINGS = {"report_level": 2, "halt_level": 5, "output_encoding": "unicode", "input_encoding": "utf-8",
            "file_insertion_enabled": True, "raw_enabled": False}


def docutils_messages(text, path):
    """Warnings and errors of docutils on a page, as printed lines."""
    stream = io.StringIO()
    publish_string(text, source_path=str(path), writer=html5_polyglot.Writer(),
                   settings_overrides=SETTINGS | {"warning_stream": stream})
    return [line for line in stream.getvalue().split("\n") if line.strip()]


def images(path):
    stream = io.StringIO()
    tree = publish_doctree(path.read_text(), source_path=str(path),
                           settings_overrides=SETTINGS | {"warning_stream": stream})
    return [(path.parent / node["uri"]).resolve() for node in tree.findall(nodes.image)]


@pytest.mark.parametrize("path", PAGES, ids=[str(path.relative_to(ROOT)) for path in PAGES])
def test_page_renders_with_no_warning(path):
    assert docutils_messages(path.read_text(), path) == []


@pytest.mark.parametrize("path", PAGES, ids=[str(path.relative_to(ROOT)) for path in PAGES])
def test_images_exist_or_are_written_later(path):
    for image in images(path):
        name = image.relative_to(ROOT).as_posix() if image.is_relative_to(ROOT) else str(image)
        assert image.is_file() or name in GENERATED, f"{path.name} shows {name}, which no run writes"


def test_pages_were_found():
    names = {path.relative_to(ROOT).as_posix() for path in PAGES}
    assert {"doc/datasheet.rst", "doc/design_notes.rst", "doc/design_review.rst", "doc/wire_loads.rst"} <= names


def test_a_warning_is_caught(tmp_path):
    page = tmp_path / "page.rst"
    assert docutils_messages("Title\n===\n\nText with |undefined|.\n", page) != []
