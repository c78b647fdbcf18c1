# ==============================================================================
# decks.py    ngspice decks rendered from Jinja2 templates
# ==============================================================================
import jinja2

from . import ROOT

TEMPLATES = ROOT / "templates"
FOLDER    = "decks"


def g(value, digits=None):
    """A number as ngspice reads it, in %g form, or with that many significant digits."""
    if isinstance(value, (bool, str)):
        raise ValueError(f"deck value {value!r} is not a number")
    value = float(value)
    return f"{value:g}" if digits is None else f"{value:.{digits}g}"


def e(value, digits=9):
    if isinstance(value, (bool, str)):
        raise ValueError(f"deck value {value!r} is not a number")
    return f"{float(value):.{digits}e}"


def environment():
    loader = jinja2.FileSystemLoader(TEMPLATES)
    result = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                trim_blocks=True, lstrip_blocks=True, autoescape=False)
    result.filters["g"] = g
    result.filters["e"] = e
    return result


ENVIRONMENT = environment()


def names():
    """Every deck template, by the name that `tarn-sizer deck` and the tests use."""
    return sorted(path.name.removesuffix(".sp.j2") for path in (TEMPLATES / FOLDER).glob("*.sp.j2"))


def path(name):
    return TEMPLATES / FOLDER / f"{name}.sp.j2"


def render(name, **values):
    """The deck of template templates/decks/NAME.sp.j2 filled with values."""
    try:
        template = ENVIRONMENT.get_template(f"{FOLDER}/{name}.sp.j2")
    except jinja2.TemplateNotFound:
        raise ValueError(f"no deck template templates/{FOLDER}/{name}.sp.j2") from None
    try:
        return template.render(**values)
    except jinja2.UndefinedError as error:
        raise ValueError(f"deck {name}: {error}") from None


def spiceinit(kit):
    """The kit's start-up file with one solver thread added."""
    return ENVIRONMENT.get_template(f"{FOLDER}/spiceinit.j2").render(kit_spiceinit=kit.spiceinit.read_text())
