import doctest
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PAGE = ROOT / "doc" / "primitives.md"
QUOTED = {
    "examples/tail_pair/tail_pair.py",
    "examples/tail_pair/tail_pair.spice",
    "examples/tail_pair/signoff.toml",
    "examples/tail_pair/tail_pair.sp",
}
QUOTE = re.compile(r"^<!-- quote (\S+) -->\n```[a-z]*\n(.*?)^```$", re.MULTILINE | re.DOTALL)
SESSION = re.compile(r"^```pycon\n(.*?)^```$", re.MULTILINE | re.DOTALL)


def quotes(text):
    found = {}
    for path, body in QUOTE.findall(text):
        if path in found:
            raise AssertionError(f"{path} is quoted twice")
        found[path] = body
    markers = len(re.findall(r"^<!-- quote ", text, re.MULTILINE))
    if markers != len(found):
        raise AssertionError(f"{markers} quote markers but {len(found)} quoted blocks")
    return found


def test_page_quotes_the_example_files_exactly():
    found = quotes(PAGE.read_text())
    assert set(found) == QUOTED
    for path, body in found.items():
        assert body == (ROOT / path).read_text(), path


def test_quote_reader_refuses_a_changed_missing_or_broken_quote():
    text = PAGE.read_text()
    changed = text.replace("XOUT4 TAIL BIAS VSS B", "XOUT4 TAIL BIAS VSS VSS", 1)
    assert quotes(changed)["examples/tail_pair/tail_pair.spice"] != (ROOT / "examples/tail_pair/tail_pair.spice").read_text()
    missing = text.replace("<!-- quote examples/tail_pair/signoff.toml -->\n", "", 1)
    assert "examples/tail_pair/signoff.toml" not in quotes(missing)
    broken = text.replace("<!-- quote examples/tail_pair/tail_pair.sp -->\n```", "<!-- quote examples/tail_pair/tail_pair.sp -->\n\n```", 1)
    with pytest.raises(AssertionError, match="quote markers"):
        quotes(broken)


def run_sessions(text):
    parser = doctest.DocTestParser()
    runner = doctest.DocTestRunner(optionflags=doctest.ELLIPSIS)
    for index, session in enumerate(SESSION.findall(text)):
        runner.run(parser.get_doctest(session, {}, f"session {index}", str(PAGE), 0), out=lambda text: None)
    return runner.summarize(verbose=False)


def test_page_sessions_run_as_shown():
    failed, attempted = run_sessions(PAGE.read_text())
    assert attempted >= 8
    assert failed == 0


def test_session_with_a_wrong_answer_fails():
    text = PAGE.read_text().replace("['ABBA', 'BAAB']", "['ABBA', 'ABBA']", 1)
    failed, _ = run_sessions(text)
    assert failed == 1
