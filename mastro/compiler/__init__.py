# ============================================================================
# __init__.py                       weighted array compiler
# ============================================================================

from mastro.compiler.array import compile_bank  # noqa: F401
from mastro.compiler.place import CompileError, place  # noqa: F401
