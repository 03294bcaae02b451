"""The closed form of two coupled lines (thesis Section 3.1 and Appendix A); no files, no simulator."""


class UnstableModel(ArithmeticError):
    """An answer the closed form can't give: a pole that does not decay, or a search with no result."""
