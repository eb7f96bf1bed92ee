# romux sets one thread for numerical libraries before any of them loads
import romux  # noqa: F401
