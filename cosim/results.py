import ast
import xml.etree.ElementTree as ElementTree


def case_names(source_path):
    """Names of the cocotb tests in a module, in order, read from its source."""
    with open(source_path) as file:
        tree = ast.parse(file.read(), source_path)
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise ValueError(f"no cocotb tests in {source_path}")
    return names


def outcomes(results_path, expected):
    """Pass (True) or fail (False) of every expected case in a cocotb results file.

    A case that is missing, repeated, skipped or unexpected, a simulator failure or an unreadable
    file raises ValueError, because the run did not finish as planned.
    """
    try:
        tree = ElementTree.parse(results_path)
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"results {results_path}: {error}") from error
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"a case without a name in {results_path}")
        if name in found:
            raise ValueError(f"case {name} reported twice in {results_path}")
        if case.find("skipped") is not None:
            raise ValueError(f"case {name} was skipped")
        problems = case.findall("failure") + case.findall("error")
        for problem in problems:
            words = (problem.get("type") or "") + " " + (problem.get("message") or "")
            if "SimFailure" in words or "SimTimeoutError" in words:
                raise ValueError(f"the simulator stopped during {name}: {words.strip()}")
        found[name] = not problems
    missing = [name for name in expected if name not in found]
    if missing:
        raise ValueError(f"cases that did not run: {', '.join(missing)}")
    extra = [name for name in found if name not in expected]
    if extra:
        raise ValueError(f"unexpected cases: {', '.join(extra)}")
    return {name: found[name] for name in expected}
