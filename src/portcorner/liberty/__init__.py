"""Liberty (.lib) reader, tree and writer, modelled on OpenSTA's liberty/."""

from .parser import LibertySyntaxError, parse_file, parse_text
from .semantic import canonical, differences, semantic_equal
from .tree import (Cell, ComplexAttribute, Define, DefineGroup, Expression, Group, Identifier,
                   Library, Number, Pin, Quoted, SimpleAttribute, Table, Timing)
from .edit import EditError, MergeError, merge
from .writer import OverSizeLimit, write_file, write_files, write_text

__all__ = [
    "parse_file", "parse_text", "write_file", "write_files", "write_text", "OverSizeLimit", "semantic_equal", "canonical",
    "differences", "merge", "MergeError", "EditError", "LibertySyntaxError", "Library", "Cell", "Pin", "Timing",
    "Table", "Group", "SimpleAttribute", "ComplexAttribute", "Define", "DefineGroup",
    "Number", "Quoted", "Identifier", "Expression",
]
