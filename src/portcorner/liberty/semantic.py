"""Semantic comparison of Liberty trees, for round-trip checks.

Numbers compare as floats, strings as strings (quoted or bare alike),
expressions by their text without spaces; order of children is kept.
Quoted number lists (index_1, values rows) that differ as text are
compared element-wise as floats, so reformatting does not count.
"""

from __future__ import annotations

from typing import Iterator

from .tree import (ComplexAttribute, Define, DefineGroup, Expression, Group, Number, Quoted,
                   SimpleAttribute, float_list)


def _value_key(value):
    if isinstance(value, Number):
        return ("number", float(value))
    if isinstance(value, Expression):
        return ("expression", "".join(value.split()))
    return ("string", str(value))


def _values_equal(a, b) -> bool:
    if isinstance(a, Number) and isinstance(b, Number):
        return float(a) == float(b)
    ka, kb = _value_key(a), _value_key(b)
    if ka == kb:
        return True
    if ka[0] == kb[0] == "string":
        try:
            fa, fb = float_list(ka[1]), float_list(kb[1])
        except ValueError:
            return False
        return fa.shape == fb.shape and bool((fa == fb).all())
    return False


def _node_key(node):
    if isinstance(node, Group):
        return ("group", node.kind)
    if isinstance(node, SimpleAttribute):
        return ("simple", node.name)
    if isinstance(node, ComplexAttribute):
        return ("complex", node.name)
    if isinstance(node, Define):
        return ("define", node.attribute_name, node.group_kind, node.value_type)
    if isinstance(node, DefineGroup):
        return ("define_group", node.group_kind, node.parent_kind)
    raise TypeError(f"not a Liberty node: {node!r}")


def _args_equal(a: list, b: list) -> bool:
    return len(a) == len(b) and all(_values_equal(x, y) for x, y in zip(a, b))


def _show(value) -> str:
    """A value or list of values as Liberty text, cut short."""
    if isinstance(value, list):
        text = ", ".join(_show(v) for v in value)
    else:
        text = f'"{value}"' if isinstance(value, Quoted) else str(value)
    return text if len(text) <= 80 else text[:77] + "..."


def _where(path: str, node) -> str:
    label = node.kind if isinstance(node, Group) else getattr(node, "name", "?")
    args = getattr(node, "args", None)
    if args:
        label += "(" + ",".join(str(x) for x in args) + ")"
    return f"{path}/{label}" if path else label


def differences(a, b, path: str = "") -> Iterator[str]:
    """Yield a description of each semantic difference, depth first in file order.

    Walks with an explicit stack, so any depth of nesting compares."""
    stack = [(a, b, path)]
    while stack:
        a, b, path = stack.pop()
        if _node_key(a) != _node_key(b):
            yield f"{_where(path, a)}: {_node_key(a)} vs {_node_key(b)}"
            continue
        if isinstance(a, SimpleAttribute):
            if not _values_equal(a.value, b.value):
                yield f"{_where(path, a)}: {_show(a.value)} vs {_show(b.value)}"
            continue
        if isinstance(a, ComplexAttribute):
            if a.rows_text is not None and a.rows_text == b.rows_text:
                continue  # the same rows, as read: equal without splitting them
            va, vb = a.value_list(), b.value_list()
            if not _args_equal(va, vb):
                yield f"{_where(path, a)}: ({_show(va)}) vs ({_show(vb)})"
            continue
        if not isinstance(a, Group):
            continue
        here = _where(path, a)
        if not _args_equal(a.args, b.args):
            yield f"{here}: args ({_show(a.args)}) vs ({_show(b.args)})"
            continue
        if len(a.children) != len(b.children):
            yield f"{here}: {len(a.children)} vs {len(b.children)} children"
        stack.extend(reversed([(x, y, here) for x, y in zip(a.children, b.children)]))


def semantic_equal(a, b) -> bool:
    """True when two trees say the same thing (see module docstring)."""
    for _ in differences(a, b):
        return False
    return True


def canonical(node):
    """Hashable nested-tuple form of a tree (numbers as floats); not recursive."""
    if not isinstance(node, Group):
        return _leaf(node)
    done: dict[int, tuple] = {}
    stack = [(node, False)]
    while stack:
        group, expanded = stack.pop()
        if not expanded:
            stack.append((group, True))
            stack.extend((c, False) for c in group.children if isinstance(c, Group))
            continue
        children = tuple(done.pop(id(c)) if isinstance(c, Group) else _leaf(c)
                         for c in group.children)
        done[id(group)] = (group.kind, tuple(_value_key(v) for v in group.args), children)
    return done[id(node)]


def _leaf(node):
    if isinstance(node, SimpleAttribute):
        return ("simple", node.name, _value_key(node.value))
    if isinstance(node, ComplexAttribute):
        return ("complex", node.name, tuple(_value_key(v) for v in node.value_list()))
    return _node_key(node)
