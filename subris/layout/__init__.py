"""Magic layouts of the project's cells."""
